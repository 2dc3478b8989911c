// ----------------------------------------------------------------------------
// tb_sar_logic.sv  self-checking sequence and code bench of sar_logic
// ----------------------------------------------------------------------------
`timescale 1us/1ns
module tb_sar_logic;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp;
    logic       phi0, phi1, phi2, phi34, cmp_rst, valid;
    logic [7:0] trial, code;

    integer failures = 0;
    integer conversions = 0;
    real    level = 0.0;

    sar_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // converter model: the comparator reports the held input above the trial
    always_comb comp = (level >= real'(trial));

    task automatic expect_phases(input string where, input logic [4:0] want);
        if ({phi0, phi1, phi34, phi2, cmp_rst} !== want) begin
            $display("FAIL %s: phi0 phi1 phi34 phi2 cmp_rst = %b, expected %b",
                     where, {phi0, phi1, phi34, phi2, cmp_rst}, want);
            failures = failures + 1;
        end
    endtask

    // one conversion, checked at the middle of each half cycle
    task automatic convert(input real value);
        integer cycle;
        level = value;
        for (cycle = 0; cycle < 10; cycle = cycle + 1) begin
            #(PERIOD / 4);
            case (cycle)
                0:       expect_phases("charge, clk high", 5'b10001);
                1:       expect_phases("bit 7, clk high", 5'b10001);
                9:       expect_phases("plates, clk high", 5'b00101);
                default: expect_phases("bit, clk high", 5'b00001);
            endcase
            if (cycle >= 1 && cycle <= 8 && trial[8 - cycle] !== 1'b1) begin
                $display("FAIL bit %0d not under trial: %b", 8 - cycle, trial);
                failures = failures + 1;
            end
            #(PERIOD / 2);
            case (cycle)
                0:       expect_phases("charge, clk low", 5'b11001);
                9:       expect_phases("plates, clk low", 5'b00111);
                default: expect_phases("bit, clk low", 5'b00000);
            endcase
            #(PERIOD / 4);
        end
        conversions = conversions + 1;
    endtask

    // warm-up after release: track, three holds and plate reset, no trial
    task automatic warm_up();
        integer cycle;
        logic [4:0] high [5];
        logic [4:0] low [5];
        high = '{5'b11001, 5'b10001, 5'b00001, 5'b00001, 5'b00101};
        low  = '{5'b11001, 5'b00001, 5'b00001, 5'b00001, 5'b00111};
        for (cycle = 0; cycle < 5; cycle = cycle + 1) begin
            #(PERIOD / 4);
            expect_phases($sformatf("warm-up %0d, clk high", cycle), high[cycle]);
            #(PERIOD / 2);
            expect_phases($sformatf("warm-up %0d, clk low", cycle), low[cycle]);
            if (trial !== 8'd0 || valid !== 1'b0) begin
                $display("FAIL warm-up %0d: trial %b valid %b", cycle, trial, valid);
                failures = failures + 1;
            end
            #(PERIOD / 4);
        end
    endtask

    // code check one quarter period after the registering edge
    always @(posedge valid) begin
        if (code !== 8'(int'($floor(level)))) begin
            $display("FAIL level %0.2f gave code %0d", level, code);
            failures = failures + 1;
        end
    end

    initial begin
        integer value;

        // reset state
        #(PERIOD * 2.3);
        expect_phases("reset", 5'b01111);
        if (trial !== 8'd0 || valid !== 1'b0) begin
            $display("FAIL reset: trial %b valid %b", trial, valid);
            failures = failures + 1;
        end

        // release between edges; the first rising edge starts the warm-up
        rst_n = 1'b1;
        @(posedge clk);
        warm_up();
        for (value = 0; value < 256; value = value + 1)
            convert(value + 0.5);
        convert(255.99);
        convert(0.0);

        // reset in mid-conversion returns to the reset state
        #(PERIOD * 3.3);
        rst_n = 1'b0;
        #(PERIOD * 0.2);
        expect_phases("reset in conversion", 5'b01111);

        $display("logic.conversions = %0d", conversions);
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
