// ----------------------------------------------------------------------------
// tb_sar_reset.sv  unknown outputs of sar_logic through and after reset
// ----------------------------------------------------------------------------
`timescale 1us/1ns
module tb_sar_reset;

    localparam real        PERIOD    = 100.0;
    localparam real        RESOLVE   = 30.0;
    localparam real        ASSERT_AT = 0.001;
    localparam logic [7:0] DECISIONS = 8'b1010_1011;

    // Nothing here is initialised except the clock, so every register of
    // sar_logic and rst_n itself start unknown.
    logic       clk = 1'b0;
    logic       rst_n;
    logic       comp;
    logic       phi0, phi1, phi2, phi34, cmp_rst, valid;
    logic [7:0] trial, code;

    integer unknown = 0;
    integer samples = 0;
    integer position = 7;

    sar_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // comparator: unknown from power-up and while integrating, then the
    // next decision, held through its reset
    always @(negedge cmp_rst) begin
        comp = 1'bx;
        #(RESOLVE);
        if (cmp_rst === 1'b0) begin
            comp = DECISIONS[position];
            position = (position == 0) ? 7 : position - 1;
        end
    end

    // every bit of every output port
    task automatic count_unknown(input string where);
        logic [21:0] outputs;
        integer      bit_index;
        outputs = {phi0, phi1, phi2, phi34, cmp_rst, trial, code, valid};
        for (bit_index = 0; bit_index < 22; bit_index = bit_index + 1)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                $display("UNKNOWN %s at %0.3f us: phi0 phi1 phi2 phi34 cmp_rst %b trial %b code %b valid %b",
                         where, $realtime, outputs[21:17], trial, code, valid);
                unknown = unknown + 1;
            end
        samples = samples + 1;
    endtask

    initial begin
        integer step;

        // rst_n goes from unknown to low just after time zero, as from a
        // power-on reset. Declared low, it would have no falling edge, and
        // code and valid would stay unknown until the first rising clock edge.
        #(ASSERT_AT);
        rst_n = 1'b0;
        #(ASSERT_AT);
        count_unknown("reset asserted");
        for (step = 0; step < 12; step = step + 1) begin
            #(PERIOD / 4);
            count_unknown("reset asserted");
        end

        // release between edges, then warm-up and three conversions
        #(PERIOD / 10);
        rst_n = 1'b1;
        for (step = 0; step < 4 * 35; step = step + 1) begin
            #(PERIOD / 4);
            count_unknown("after release");
        end

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
