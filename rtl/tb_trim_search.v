// Trim search testbench

`timescale 1ns / 1ps

module tb_trim_search;

localparam PERIOD = 10.0;
localparam CHARACTERS = 256;

reg clk = 1'b0;
reg rst = 1'b0;
reg beats = 1'b0;
reg worse = 1'b0;
wire [3:0] trim;
wire done;

reg [8 * CHARACTERS - 1:0] text;
reg [7:0] character;
reg finished;
reg [3:0] final_code;
integer length;
integer index;

trim_search search (
    .clk(clk),
    .rst(rst),
    .beats(beats),
    .worse(worse),
    .trim(trim),
    .done(done)
);

// check the outputs of a period
task check_outputs;
    begin
        if ((^trim === 1'bx) || (done !== 1'b0 && done !== 1'b1)) begin
            $display("ERROR: period %0d: trim = %b, done = %b", index, trim, done);
            $fatal(1);
        end
        if (finished && (done !== 1'b1 || trim !== final_code)) begin
            $display("ERROR: period %0d: trim = %0d, done = %b after DONE at code %0d", index, trim, done,
                     final_code);
            $fatal(1);
        end
        if (done === 1'b1 && !finished) begin
            finished = 1'b1;
            final_code = trim;
        end
    end
endtask

initial begin
    // read the edges, one digit 2 * beats + worse for each rising edge of CLK
    text = 0;
    if (!$value$plusargs("edges=%s", text)) begin
        $display("ERROR: no +edges=<digits 0 to 3> given");
        $fatal(1);
    end
    length = 0;
    while (length < CHARACTERS && text[8 * length +: 8] != 8'd0)
        length = length + 1;
    if (length == 0) begin
        $display("ERROR: +edges is empty");
        $fatal(1);
    end
    if (length == CHARACTERS) begin
        $display("ERROR: +edges is longer than %0d characters", CHARACTERS - 1);
        $fatal(1);
    end
    for (index = 0; index < length; index = index + 1) begin
        character = text[8 * (length - 1 - index) +: 8];
        if (character < "0" || character > "3") begin
            $display("ERROR: +edges has '%s' at edge %0d, only 0 to 3 are allowed", character, index);
            $fatal(1);
        end
    end

    // reset early in the first period
    finished = 1'b0;
    final_code = 4'd0;
    #(PERIOD / 20) rst = 1'b1;
    #(PERIOD / 20) rst = 1'b0;
    #(PERIOD * 3 / 4 - PERIOD / 10);

    // apply each edge's decisions a quarter period before it
    for (index = 0; index < length; index = index + 1) begin
        check_outputs;
        $display("period %0d: trim = %0d, done = %0d", index, trim, done);
        character = text[8 * (length - 1 - index) +: 8];
        beats = character[1];
        worse = character[0];
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 4);
    end

    // check the end and a reset without a clock
    check_outputs;
    if (done !== 1'b1) begin
        $display("ERROR: the edges ran out after %0d periods before done", length);
        $fatal(1);
    end
    rst = 1'b1;
    #(PERIOD / 20);
    if (trim !== 4'd8 || done !== 1'b0) begin
        $display("ERROR: trim = %0d, done = %b in the reset, 8 and 0 expected", trim, done);
        $fatal(1);
    end

    // report the code found
    $display("code = %0d", final_code);
    $display("done = %0d", finished);
    $finish;
end

endmodule
