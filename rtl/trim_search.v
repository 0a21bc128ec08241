// Trim code search

`timescale 1ns / 1ps

module trim_search (
    input clk,
    input rst,
    input beats,
    output [3:0] trim,
    output load,
    output reg done
);

reg [3:0] present;
reg [3:0] best;
reg rise_parity;
reg fall_parity;

wire take = (present == 4'd0) | beats;

// decide on the rising edge
always @(posedge clk or posedge rst)
    if (rst) begin
        best <= 4'd0;
        rise_parity <= 1'b0;
    end else if (!done) begin
        if (take)
            best <= present;
        rise_parity <= rise_parity ^ take;
    end

// advance on the falling edge
always @(negedge clk or posedge rst)
    if (rst) begin
        present <= 4'd0;
        done <= 1'b0;
        fall_parity <= 1'b0;
    end else if (!done) begin
        fall_parity <= rise_parity;
        if (present == 4'd15)
            done <= 1'b1;
        else
            present <= present + 4'd1;
    end

// select the outputs
// The load register sets on a rising edge and clears on the next falling edge, which one flop cannot do.
// It is kept as the difference of two parity flops, one for each edge, which leaves LOAD without a glitch at
// either edge.
assign trim = done ? best : present;
assign load = (rise_parity ^ fall_parity) & clk;

endmodule
