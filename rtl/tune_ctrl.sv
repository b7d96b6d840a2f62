// ==========================================================================
// tune_ctrl.sv  phase generator and ready timer of the tuned mode
// ==========================================================================
`timescale 1ns / 1ps

module tune_ctrl #(
    parameter int READY_PERIODS = 512
) (
    input  logic TCLK,
    input  logic RSTN,
    input  logic TUNE,
    input  logic PD_N,
    input  logic PGOOD,
    input  logic CLKLOST,
    output logic PH1,
    output logic PH2,
    output logic CHOP,
    output logic BLANK,
    output logic EN,
    output logic READY
);

    // --------------------------------------------------------------------------
    // Input synchronisers
    // --------------------------------------------------------------------------
    logic [1:0] tune_sync, pd_n_sync, pgood_sync, clklost_sync;

    always_ff @(posedge TCLK or negedge RSTN) begin
        if (!RSTN) begin
            tune_sync    <= 2'b00;
            pd_n_sync    <= 2'b00;
            pgood_sync   <= 2'b00;
            clklost_sync <= 2'b00;
        end else begin
            tune_sync    <= {tune_sync[0], TUNE};
            pd_n_sync    <= {pd_n_sync[0], PD_N};
            pgood_sync   <= {pgood_sync[0], PGOOD};
            clklost_sync <= {clklost_sync[0], CLKLOST};
        end
    end

    logic run, clklost;
    assign run     = tune_sync[1] & pd_n_sync[1] & pgood_sync[1];
    assign clklost = clklost_sync[1];

    // --------------------------------------------------------------------------
    // Divider and phases
    // --------------------------------------------------------------------------
    // The first edge with run high starts count 0, so the first period is a
    // whole one and CHOP's first edge coincides with the first PH1.
    logic       active;
    logic [2:0] count, count_next;
    logic       ph1_reg, ph2_reg, chop_reg, blank_reg, en_reg;

    assign count_next = active ? count + 3'd1 : 3'd0;

    always_ff @(posedge TCLK or negedge RSTN) begin
        if (!RSTN) begin
            active    <= 1'b0;
            count     <= 3'd0;
            ph1_reg   <= 1'b0;
            ph2_reg   <= 1'b0;
            chop_reg  <= 1'b0;
            blank_reg <= 1'b1;
            en_reg    <= 1'b0;
        end else if (!run) begin
            active    <= 1'b0;
            count     <= 3'd0;
            ph1_reg   <= 1'b0;
            ph2_reg   <= 1'b0;
            chop_reg  <= 1'b0;
            blank_reg <= 1'b1;
            en_reg    <= 1'b0;
        end else begin
            active    <= 1'b1;
            count     <= count_next;
            ph1_reg   <= count_next <= 3'd2;
            ph2_reg   <= count_next >= 3'd4 && count_next <= 3'd6;
            blank_reg <= count_next <= 3'd2;
            en_reg    <= 1'b1;
            if (count_next == 3'd0)
                chop_reg <= ~chop_reg;
        end
    end

    // --------------------------------------------------------------------------
    // Ready timer
    // --------------------------------------------------------------------------
    logic [8:0] periods;
    logic       ready_reg;

    always_ff @(posedge TCLK or negedge RSTN) begin
        if (!RSTN) begin
            periods   <= 9'd0;
            ready_reg <= 1'b0;
        end else if (!run || clklost) begin
            periods   <= 9'd0;
            ready_reg <= 1'b0;
        end else if (active && count == 3'd7) begin
            if (periods == 9'(READY_PERIODS - 1))
                ready_reg <= 1'b1;
            else
                periods <= periods + 9'd1;
        end
    end

    // --------------------------------------------------------------------------
    // Outputs
    // --------------------------------------------------------------------------
    // READY takes the raw CLKLOST as well, because with TCLK stopped no
    // synchronous clear can act.
    assign PH1   = ph1_reg;
    assign PH2   = ph2_reg;
    assign CHOP  = chop_reg;
    assign BLANK = blank_reg;
    assign EN    = en_reg;
    assign READY = ready_reg & ~CLKLOST;

endmodule
