// ----------------------------------------------------------------------------
// sar_logic.sv  conversion sequencer and successive-approximation register
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       phi0,
    output logic       phi1,
    output logic       phi2,
    output logic       phi34,
    output logic       cmp_rst,
    output logic [7:0] trial,
    output logic [7:0] code,
    output logic       valid
);

    localparam logic [3:0] CHARGE = 4'd0;
    localparam logic [3:0] BIT7   = 4'd1;
    localparam logic [3:0] BIT0   = 4'd8;
    localparam logic [3:0] PLATES = 4'd9;
    localparam logic [3:0] WARM   = 4'd10;
    localparam logic [3:0] SETTLE = 4'd11;
    localparam logic [3:0] IDLE   = 4'd12;
    localparam logic [3:0] WAIT1  = 4'd13;
    localparam logic [3:0] WAIT2  = 4'd14;

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic       deciding;
    logic       phi1_q;
    logic       phi1_fall;
    logic       phi34_q;
    logic [7:0] trial_q;
    logic       phi0_rise;
    logic       phi0_fall;
    logic       phi2_rise;
    logic       phi2_fall;

    // After reset the converter runs one warm-up track (WARM), three hold
    // cycles (SETTLE, WAIT1, WAIT2) and a plate reset before its first charge
    // cycle, so the held currents are up and the DAC reference loop has
    // settled on them when the first conversion starts. The loop follows the
    // held currents only while S1 to S6 are all open, which the two idle
    // cycles give it. This is not a conversion and gives no code.
    always_comb begin
        case (cycle)
            PLATES:  next_cycle = CHARGE;
            IDLE:    next_cycle = WARM;
            WARM:    next_cycle = SETTLE;
            SETTLE:  next_cycle = WAIT1;
            WAIT1:   next_cycle = WAIT2;
            WAIT2:   next_cycle = PLATES;
            default: next_cycle = cycle + 4'd1;
        endcase
    end

    // cycle counter and phases on the rising edge
    // Reset parks the counter in IDLE, so the first rising edge after
    // release starts the warm-up.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle     <= IDLE;
            deciding  <= 1'b0;
            phi0_rise <= 1'b0;
            phi1_q    <= 1'b1;
            phi2_rise <= 1'b1;
            phi34_q   <= 1'b1;
        end else begin
            cycle     <= next_cycle;
            deciding  <= (next_cycle >= BIT7) && (next_cycle <= BIT0);
            phi0_rise <= (next_cycle == CHARGE) || (next_cycle == BIT7) ||
                         (next_cycle == WARM) || (next_cycle == SETTLE);
            phi1_q    <= (next_cycle == CHARGE) || (next_cycle == WARM);
            phi2_rise <= (next_cycle == PLATES);
            phi34_q   <= (next_cycle == PLATES);
        end
    end

    // phases on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phi0_fall <= 1'b1;
            phi1_fall <= 1'b1;
            phi2_fall <= 1'b1;
        end else begin
            phi0_fall <= (cycle != BIT7) && (cycle != SETTLE);
            phi1_fall <= (cycle == CHARGE) || (cycle == WARM);
            phi2_fall <= (cycle == PLATES);
        end
    end

    // S5 and S6 close only at the falling edge of the charge cycle. Until
    // then the hold nodes keep the last conversion's currents, which hold
    // the DAC reference still while the diodes come up from the plate reset.
    //
    // Each phase is the AND of one rising-edge and one falling-edge register,
    // which never change together, so the outputs cannot glitch. Reset also
    // forces the safe state directly, because a register that powers up in
    // reset sees its first reset edge only with the first clock edge.
    assign phi0    = rst_n & phi0_rise & phi0_fall;
    assign phi1    = ~rst_n | (phi1_q & phi1_fall);
    assign phi2    = ~rst_n | (phi2_rise & phi2_fall);
    assign phi34   = ~rst_n | phi34_q;
    assign trial   = trial_q & {8{rst_n}};

    // The comparator integrates only while the clock is low in a bit cycle.
    // The deciding flag changes just after the rising edge, while clk already
    // holds the reset asserted.
    assign cmp_rst = ~rst_n | clk | ~deciding;

    // successive approximation
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial_q <= 8'd0;
            code  <= 8'd0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            case (cycle)
                // The MSB trial is set for the whole charge cycle, because
                // dac_steer's held reference gate follows ref while bit 7 is
                // on, and must hold only through the warm-up's S1 cycles.
                PLATES, CHARGE: trial_q <= 8'b1000_0000;
                WARM, SETTLE, WAIT1, WAIT2, IDLE: trial_q <= 8'd0;
                default: begin
                    trial_q <= decide(trial_q, comp, BIT0 - cycle);
                    if (cycle == BIT0) begin
                        code  <= decide(trial_q, comp, 4'd0);
                        valid <= 1'b1;
                    end
                end
            endcase
        end
    end

    // Keep the bit under trial when comp says the input is above it, and
    // try the next lower bit.
    function automatic logic [7:0] decide(input logic [7:0] value,
                                          input logic       keep,
                                          input logic [3:0] position);
        logic [7:0] result;
        result = value;
        result[position[2:0]] = keep;
        if (position != 4'd0)
            result[position[2:0] - 3'd1] = 1'b1;
        return result;
    endfunction

endmodule
