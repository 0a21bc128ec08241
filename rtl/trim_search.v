// Trim code search

`timescale 1ns / 1ps

module trim_search (
    input clk,
    input rst,
    input beats,
    input worse,
    output [3:0] trim,
    output done
);

localparam START = 4'd8;

localparam INIT = 3'd0;
localparam PROBE = 3'd1;
localparam RETURN = 3'd2;
localparam CONFIRM = 3'd3;
localparam DONE = 3'd4;

reg [2:0] phase;
reg [3:0] best;
reg [3:0] candidate;
reg down;
reg moved;
reg carry;
reg [3:0] checked;

reg [2:0] next_phase;
reg [3:0] next_best;
reg [3:0] next_candidate;
reg next_down;
reg next_moved;
reg next_carry;
reg [3:0] next_checked;
reg climb;
reg ended;

// A candidate above the best code must read lower by the threshold, one below only must not read higher,
// so a tie goes to the lower code.
wire wins = (candidate > best) ? worse : !beats;

wire near_carry = (next_best >= 4'd6) && (next_best <= 4'd9);
wire [1:0] carry_index = next_best[1:0] - 2'd2;
wire [3:0] partner = (next_best < 4'd8) ? next_best + 4'd2 : next_best - 4'd2;

always @* begin
    next_phase = phase;
    next_best = best;
    next_candidate = candidate;
    next_down = down;
    next_moved = moved;
    next_carry = carry;
    next_checked = checked;
    climb = 1'b0;
    ended = 1'b0;

    // move on from the present phase
    case (phase)
        INIT: begin
            next_down = 1'b0;
            next_moved = 1'b0;
            next_checked = 4'd0;
            climb = 1'b1;
        end
        PROBE:
            next_phase = RETURN;
        RETURN:
            if (wins) begin
                next_phase = CONFIRM;
                next_best = candidate;
                next_moved = !down && !carry;
                next_down = down && !carry;
                next_carry = 1'b0;
            end else if (carry) begin
                next_phase = DONE;
            end else begin
                climb = 1'b1;
                if (!down && !moved)
                    next_down = 1'b1;
                else
                    ended = 1'b1;
            end
        CONFIRM:
            climb = 1'b1;
        default:
            next_phase = DONE;
    endcase

    // choose the next comparison
    if (climb) begin
        next_carry = 1'b0;
        if (!ended && !next_down && next_best != 4'd15) begin
            next_phase = PROBE;
            next_candidate = next_best + 4'd1;
        end else if (!ended && (next_down || !next_moved) && next_best != 4'd0) begin
            next_phase = PROBE;
            next_down = 1'b1;
            next_candidate = next_best - 4'd1;
        end else if (near_carry && !next_checked[carry_index]) begin
            next_phase = PROBE;
            next_carry = 1'b1;
            next_checked[carry_index] = 1'b1;
            next_candidate = partner;
        end else begin
            next_phase = DONE;
        end
    end
end

// step on the rising edge
always @(posedge clk or posedge rst)
    if (rst) begin
        phase <= INIT;
        best <= START;
        candidate <= START;
        down <= 1'b0;
        moved <= 1'b0;
        carry <= 1'b0;
        checked <= 4'd0;
    end else begin
        phase <= next_phase;
        best <= next_best;
        candidate <= next_candidate;
        down <= next_down;
        moved <= next_moved;
        carry <= next_carry;
        checked <= next_checked;
    end

// select the outputs
assign trim = (phase == PROBE) ? candidate : best;
assign done = (phase == DONE);

endmodule
