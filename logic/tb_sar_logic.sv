// ----------------------------------------------------------------------------
// tb_sar_logic.sv  self-checking testbench of sar_logic against the model
// ----------------------------------------------------------------------------
`timescale 1us/1ns
module tb_sar_logic;

    localparam real    PERIOD          = 100.0;
    localparam real    RESOLVE         = 30.0;
    localparam integer MAX_CONVERSIONS = 4096;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp = 1'bx;
    logic       phi0, phi1, phi2, phi34, cmp_rst, valid;
    logic [7:0] trial, code;

    integer failures = 0;
    integer conversions = 0;
    integer pulses = 0;

    // stimulus from rangecdc.sar_stimulus
    real        levels    [MAX_CONVERSIONS];
    logic [7:0] decisions [MAX_CONVERSIONS];
    logic [7:0] expected  [MAX_CONVERSIONS];
    integer     entries = 0;

    // decision for the bit under trial and the last code
    logic       decision = 1'bx;
    logic [7:0] held_code = 8'd0;

    sar_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // comp is unknown while the comparator integrates and takes the model's
    // decision RESOLVE after its reset opens, later than the comparator
    // resolves at any corner. The latch holds it through the reset, so the
    // rising clock edge samples a settled value.
    always @(negedge cmp_rst) begin
        comp = 1'bx;
        #(RESOLVE);
        if (cmp_rst === 1'b0)
            comp = decision;
    end

    always @(posedge valid) pulses = pulses + 1;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic fail(input string message);
        $display("FAIL %s", message);
        failures = failures + 1;
    endtask

    function automatic logic [7:0] rounded(input real level);
        if (level + 0.5 >= 255.0) return 8'd255;
        if (level + 0.5 < 1.0) return 8'd0;
        return 8'(int'($floor(level + 0.5)));
    endfunction

    // Any fault in the file ends the read with entries at zero, so the run
    // reports it and converts nothing.
    task automatic read_stimulus();
        string        path;
        string        word;
        integer       file;
        integer       items;
        integer       count;
        integer       index;
        logic [7:0]   bits;
        logic [7:0]   code_read;
        integer       value;
        real          level;
        logic [255:0] covered;

        if (!$value$plusargs("stimulus=%s", path)) begin
            fail("no +stimulus=FILE");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("cannot open %s", path));
            return;
        end

        items = $fscanf(file, "%s %d", word, count);
        if (items != 2 || word != "conversions" || $isunknown(count) ||
            count < 256 || count > MAX_CONVERSIONS) begin
            fail($sformatf("%s: bad header", path));
            $fclose(file);
            return;
        end

        covered = '0;
        for (index = 0; index < count; index = index + 1) begin
            items = $fscanf(file, "%f %b %d", level, bits, value);
            if (items != 3 || $isunknown(bits) || $isunknown(value) ||
                value < 0 || value > 255) begin
                fail($sformatf("%s: entry %0d of %0d is missing or garbled",
                               path, index + 1, count));
                $fclose(file);
                return;
            end
            code_read = 8'(value);
            if (bits != code_read || code_read != rounded(level)) begin
                fail($sformatf("%s: entry %0d, level %0.4f, decisions %b and code %0d disagree",
                               path, index + 1, level, bits, value));
                $fclose(file);
                return;
            end
            levels[index]    = level;
            decisions[index] = bits;
            expected[index]  = code_read;
            covered[code_read] = 1'b1;
        end

        items = $fscanf(file, "%s", word);
        if (items != 1 || word != "end") begin
            fail($sformatf("%s: no end line after %0d entries", path, count));
            $fclose(file);
            return;
        end
        items = $fscanf(file, "%s", word);
        $fclose(file);
        if (items > 0) begin
            fail($sformatf("%s: text after the end line", path));
            return;
        end
        if (covered !== '1) begin
            fail($sformatf("%s: not every code has a level", path));
            return;
        end
        entries = count;
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic expect_phases(input string where, input logic [4:0] want);
        if ({phi0, phi1, phi34, phi2, cmp_rst} !== want)
            fail($sformatf("%s: phi0 phi1 phi34 phi2 cmp_rst = %b, expected %b",
                           where, {phi0, phi1, phi34, phi2, cmp_rst}, want));
    endtask

    task automatic expect_outputs(input string where, input logic [7:0] want_code,
                                  input logic want_valid);
        if (code !== want_code || valid !== want_valid)
            fail($sformatf("%s: code %0d valid %b, expected %0d and %b",
                           where, code, valid, want_code, want_valid));
    endtask

    // Trial code while bit `position` is under trial: the bits above it as
    // decided, the bit itself set and the bits below it clear.
    function automatic logic [7:0] trial_code(input logic [7:0] bits,
                                              input integer position);
        logic [7:0] above;
        above = 8'hFF << (position + 1);
        return (bits & above) | (8'd1 << position);
    endfunction

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    // one conversion, checked at the middle of each half cycle
    task automatic convert(input integer entry);
        integer     cycle;
        integer     position;
        string      where;
        logic [7:0] bits;

        bits = decisions[entry];
        for (cycle = 0; cycle < 10; cycle = cycle + 1) begin
            position = 8 - cycle;
            decision = (cycle >= 1 && cycle <= 8) ? bits[position] : 1'bx;
            where = $sformatf("level %0.4f cycle %0d", levels[entry], cycle);

            #(PERIOD / 4);
            case (cycle)
                0:       expect_phases({where, ", clk high"}, 5'b10001);
                1:       expect_phases({where, ", clk high"}, 5'b10001);
                9:       expect_phases({where, ", clk high"}, 5'b00101);
                default: expect_phases({where, ", clk high"}, 5'b00001);
            endcase
            if (cycle >= 1 && cycle <= 8 && trial !== trial_code(bits, position))
                fail($sformatf("%s: trial %b, expected %b", where, trial,
                               trial_code(bits, position)));
            if (cycle == 9)
                expect_outputs({where, ", clk high"}, expected[entry], 1'b1);
            else
                expect_outputs({where, ", clk high"}, held_code, 1'b0);

            #(PERIOD / 2);
            case (cycle)
                0:       expect_phases({where, ", clk low"}, 5'b11001);
                9:       expect_phases({where, ", clk low"}, 5'b00111);
                default: expect_phases({where, ", clk low"}, 5'b00000);
            endcase
            if (cycle == 9)
                expect_outputs({where, ", clk low"}, expected[entry], 1'b1);
            else
                expect_outputs({where, ", clk low"}, held_code, 1'b0);

            #(PERIOD / 5);
            if (cycle >= 1 && cycle <= 8 && comp !== bits[position])
                fail($sformatf("%s: comp %b never took decision %b", where, comp,
                               bits[position]));
            #(PERIOD / 20);
        end
        held_code = expected[entry];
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
            if (trial !== 8'd0 || valid !== 1'b0)
                fail($sformatf("warm-up %0d: trial %b valid %b", cycle, trial, valid));
            #(PERIOD / 4);
        end
    endtask

    initial begin
        integer entry;

        read_stimulus();

        // reset state
        #(PERIOD * 2.3);
        expect_phases("reset", 5'b01111);
        if (trial !== 8'd0 || valid !== 1'b0)
            fail($sformatf("reset: trial %b valid %b", trial, valid));

        // release between edges; the first rising edge starts the warm-up
        rst_n = 1'b1;
        @(posedge clk);
        warm_up();
        for (entry = 0; entry < entries; entry = entry + 1)
            convert(entry);

        // reset in mid-conversion returns to the reset state
        #(PERIOD * 3.3);
        rst_n = 1'b0;
        #(PERIOD * 0.2);
        expect_phases("reset in conversion", 5'b01111);
        if (pulses != conversions)
            fail($sformatf("%0d valid pulses in %0d conversions", pulses, conversions));

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        if (entries == 0)
            $fatal(1, "no conversion was run");
        $finish;
    end

endmodule
