// SAR controller for selsar. A conversion is 14 clock cycles: three of tracking,
// an MSB comparison against VREF with nothing switched, then nine trial-and-keep
// steps that ground bottom plates one at a time. The comparator decides on the
// falling edge and its latched result is read on the next rising edge.
// START low at a rising edge parks the converter in idle with the sampling switch
// open, so the bootstrap capacitor is recharged before the first conversion.
module sar_logic (
    input  logic       clk,
    input  logic       start,
    input  logic       comp,
    output logic       sample,
    output logic       refsel,
    output logic [8:0] dac,
    output logic [9:0] d,
    output logic       done
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] LAST = 4'd14;

    logic [3:0] cycle;
    logic       msb;

    always_ff @(posedge clk) begin
        if (!start) begin
            cycle  <= IDLE;
            sample <= 1'b0;
            refsel <= 1'b1;
            dac    <= '0;
            msb    <= 1'b0;
            d      <= '0;
            done   <= 1'b0;
        end else begin
            cycle <= (cycle == LAST || cycle == IDLE) ? 4'd1 : cycle + 4'd1;
            done  <= 1'b0;

            case (cycle)
                // entering cycle 1: track with every plate on VREF
                IDLE, LAST: begin
                    sample <= 1'b1;
                    refsel <= 1'b1;
                    dac    <= '0;
                end

                // entering cycle 4: hold, MSB compares against VREF
                4'd3: sample <= 1'b0;

                // entering cycle 5: store MSB, pick the reference, trial bit 8
                4'd4: begin
                    msb    <= comp;
                    refsel <= comp;
                    dac[8] <= 1'b1;
                end

                // entering cycles 6 to 13: keep or release, trial the next bit
                4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12: begin
                    dac[4'd13 - cycle] <= comp;
                    dac[4'd12 - cycle] <= 1'b1;
                end

                // entering cycle 14: keep or release bit 0, publish the code
                4'd13: begin
                    dac[0] <= comp;
                    d      <= {msb, dac[8:1], comp};
                    done   <= 1'b1;
                end

                default: ;
            endcase
        end
    end

endmodule
