// Start-up offset calibration of the slicer: a majority-vote search of the trim code at clk / 2.
`timescale 1ps/1ps

// Port order is fixed, since ngspice's d_cosim maps the pins by position.
module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    output logic       short,
    output logic       iso,
    output logic       half,
    output logic [5:0] trim,
    output logic       cal_done
);

    // dout level that means "trimmed offset above zero" (dout = 1 when vin + Vos > 0,
    // and the inputs are joined during the search, so dout = 1 means Vos > 0).
    localparam logic       DOUT_ABOVE_ZERO = 1'b1;
    localparam int         WAIT_CYCLES     = 4;   // DAC and preamp settle, synchroniser fills
    localparam int         VOTES           = 7;   // decisions per bit
    localparam int         MAJORITY        = 4;   // votes "above zero" that clear the bit
    localparam int         NBITS           = 6;
    localparam logic [5:0] TRIM_MID        = 6'b100000;
    localparam int         PHASE_LAST      = WAIT_CYCLES + VOTES - 1;  // phase at the last vote

    typedef enum logic [1:0] {ST_IDLE, ST_SEARCH, ST_DONE} state_t;

    // ---- reset synchroniser on the ungated clock: asserts with rst_n, releases on clk
    logic rst_meta_n, rst_sync_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // ---- clk / 2 (ungated), held low in reset so the gate's latch is transparent
    logic clk_div;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) clk_div <= 1'b0;
        else             clk_div <= ~clk_div;
    end

    // ---- clock gate: enable latched while clk_div is low (as a standard-cell ICG), so the
    // last divided pulse is passed whole and no pulse is clipped
    logic gate_en, gate_en_l, gclk;
    always_latch begin
        if (!clk_div) gate_en_l = gate_en;
    end
    assign gclk = clk_div & gate_en_l;

    // ---- SAR on the gated divided clock
    state_t     state;
    logic       dout_meta, dout_sync;
    logic [2:0] bit_k;       // bit under test
    logic [3:0] phase;       // divided cycles since bit k was set (0 in the first)
    logic [2:0] votes;       // decisions "above zero" so far for this bit

    assign gate_en = (state != ST_DONE);

    always_ff @(posedge gclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            dout_meta <= 1'b0;
            dout_sync <= 1'b0;
        end else begin
            dout_meta <= dout;
            dout_sync <= dout_meta;
        end
    end

    logic       vote_now, above;
    logic [2:0] votes_next;
    always_comb begin
        vote_now   = (phase >= 4'(WAIT_CYCLES));
        above      = (dout_sync == DOUT_ABOVE_ZERO);
        votes_next = votes + 3'(vote_now && above);
    end

    always_ff @(posedge gclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state    <= ST_IDLE;
            short    <= 1'b1;
            iso      <= 1'b0;
            half     <= 1'b0;
            trim     <= TRIM_MID;
            cal_done <= 1'b0;
            bit_k    <= 3'(NBITS - 1);
            phase    <= 4'd0;
            votes    <= 3'd0;
        end else begin
            case (state)
                ST_IDLE: begin
                    // series switches open; bit 5 is already set by the reset code
                    state <= ST_SEARCH;
                    iso   <= 1'b1;
                    bit_k <= 3'(NBITS - 1);
                    phase <= 4'd0;
                    votes <= 3'd0;
                end
                ST_SEARCH: begin
                    if (phase == 4'(PHASE_LAST)) begin
                        // last vote: decide bit k, set the next bit or finish
                        if (votes_next >= 3'(MAJORITY)) trim[bit_k] <= 1'b0;
                        phase <= 4'd0;
                        votes <= 3'd0;
                        if (bit_k == 3'd0) begin
                            state    <= ST_DONE;
                            half     <= 1'b1;
                            short    <= 1'b0;
                            iso      <= 1'b0;
                            cal_done <= 1'b1;
                        end else begin
                            trim[bit_k - 3'd1] <= 1'b1;
                            bit_k              <= bit_k - 3'd1;
                        end
                    end else begin
                        phase <= phase + 4'd1;
                        votes <= votes_next;
                    end
                end
                default: ;  // ST_DONE: hold; the gate has stopped the clock
            endcase
        end
    end

endmodule
