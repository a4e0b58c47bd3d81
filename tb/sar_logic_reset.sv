// Reset test: every register starts unknown, and the first rising edge with START
// low must leave no output unknown.
module sar_logic_reset;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       comp = 1'bx;
    logic       sample;
    logic       refsel;
    logic [8:0] dac;
    logic [9:0] d;
    logic       done;

    sar_logic dut (.*);

    function automatic int unknown_bits(input logic [21:0] outputs);
        int count = 0;
        for (int bit_index = 0; bit_index < 22; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    // The comparator is left unknown, because an idle converter must not read it.
    initial begin
        #100;
        $display("unknown_before_edge = %0d", unknown_bits({done, d, dac, refsel, sample}));
        clk = 1'b1;
        #100;
        clk = 1'b0;
        #100;
        $display("unknown_outputs = %0d", unknown_bits({done, d, dac, refsel, sample}));
        $display("reset check reached");
        $finish;
    end

endmodule
