// Trim search testbench

`timescale 1ns / 1ps

module tb_trim_search;

localparam HALF_PERIOD = 5;
localparam CHARACTERS = 64;

reg clk = 1'b0;
reg rst = 1'b1;
reg beats = 1'b0;
wire [3:0] trim;
wire load;
wire done;

reg [8 * CHARACTERS - 1:0] text;
reg [15:0] decided;
reg expected;
integer length;
integer index;
integer code;

trim_search search (
    .clk(clk),
    .rst(rst),
    .beats(beats),
    .trim(trim),
    .load(load),
    .done(done)
);

initial begin
    // read the decisions for codes 1 to 15
    text = 0;
    if (!$value$plusargs("decisions=%s", text)) begin
        $display("ERROR: no +decisions=<15 bits> given");
        $fatal(1);
    end
    length = 0;
    while (length < CHARACTERS && text[8 * length +: 8] != 8'd0)
        length = length + 1;
    if (length != 15) begin
        $display("ERROR: +decisions has %0d characters, 15 expected", length);
        $fatal(1);
    end
    decided = 16'd0;
    for (index = 0; index < 15; index = index + 1) begin
        case (text[8 * index +: 8])
            "0": decided[15 - index] = 1'b0;
            "1": decided[15 - index] = 1'b1;
            default: begin
                $display("ERROR: +decisions has '%s' at position %0d, only 0 and 1 are allowed",
                         text[8 * index +: 8], 15 - index);
                $fatal(1);
            end
        endcase
    end

    // release the reset in the low phase
    #(HALF_PERIOD) rst = 1'b0;

    // apply one code a period and check the search on the way
    for (code = 0; code < 16; code = code + 1) begin
        beats = decided[code];
        expected = (code == 0) | decided[code];
        #(HALF_PERIOD / 2);
        if (trim !== code || done !== 1'b0 || load !== 1'b0) begin
            $display("ERROR: code %0d settling: trim = %0d, done = %b, load = %b", code, trim, done, load);
            $fatal(1);
        end
        #(HALF_PERIOD - HALF_PERIOD / 2) clk = 1'b1;
        #(HALF_PERIOD / 2);
        if (load !== expected) begin
            $display("ERROR: code %0d: load = %b after the rising edge, %b expected", code, load, expected);
            $fatal(1);
        end
        #(HALF_PERIOD - HALF_PERIOD / 2) clk = 1'b0;
    end

    // report the code found
    #(HALF_PERIOD / 2);
    if (done !== 1'b1 || load !== 1'b0) begin
        $display("ERROR: done = %b, load = %b after 16 periods", done, load);
        $fatal(1);
    end
    $display("code = %0d", trim);
    $display("done = %0d", done);
    $finish;
end

endmodule
