// ==========================================================================
// railquietfilter.sv  real-number model of the filter
// ==========================================================================
// The parameters are fitted from block simulations at one corner and are
// written by the model bench into railquietfilter_params.svh, which must be
// on the include path. The model holds no default values of its own.
`timescale 1ns / 1ps

module railquietfilter (
    input  real  INP,
    input  real  INN,
    output real  OUTP,
    output real  OUTN,
    input  real  VCM,
    input  real  AVDD,
    input  logic RANGE,
    input  logic TRIM2,
    input  logic TRIM1,
    input  logic TRIM0
);

    `include "railquietfilter_params.svh"

    // fixed internal step: 5 ns, 200 points in a 1 MHz period, under 1 % of
    // the smallest integrator time constant C / G, and at most a quarter of
    // the cells' lag, which is checked below
    localparam real STEP    = 5.0e-9;
    localparam real STEP_NS = 5.0;

    // differential states: X, Y, and the output current of each cell
    real vx, vy, i_in, i_q, i_i, i_fb;
    real avdd_last;

    // operating values chosen by the pins
    real g, a2, a3, a5, a7, c1, c2, gx, gy;
    real supply_gx, supply_cx, supply_gy, supply_cy;

    // cell transfer, G (1 + a2 x + a3 x^2 + a5 x^4 + a7 x^6) x, where a2 comes from
    // mismatch alone and the fit holds to 1.2 V differential input
    function automatic real transfer(input real x);
        transfer = g * x * (1.0 + a2 * x + a3 * x * x + a5 * x ** 4 + a7 * x ** 6);
    endfunction

    // each cell answers after its excess-phase lag
    function automatic real lag(input real x, input real current);
        lag = (transfer(x) - current) / CELL_LAG;
    endfunction

    // integrator nodes: GIN, GQ and GFB into X, GI into Y
    function automatic real x_slope(input real x, input real in, input real q, input real fb,
                                    input real supply, input real supply_slope);
        x_slope = (in - q - fb - gx * x + supply_gx * supply + supply_cx * supply_slope) / c1;
    endfunction

    function automatic real y_slope(input real y, input real i, input real supply, input real supply_slope);
        y_slope = (i - gy * y + supply_gy * supply + supply_cy * supply_slope) / c2;
    endfunction

    // trim code and range
    always @* begin
        case ({TRIM2, TRIM1, TRIM0})
            3'd0: begin g = G_CODE0; a2 = A2_CODE0; a3 = A3_CODE0; a5 = A5_CODE0; a7 = A7_CODE0; end
            3'd1: begin g = G_CODE1; a2 = A2_CODE1; a3 = A3_CODE1; a5 = A5_CODE1; a7 = A7_CODE1; end
            3'd2: begin g = G_CODE2; a2 = A2_CODE2; a3 = A3_CODE2; a5 = A5_CODE2; a7 = A7_CODE2; end
            3'd3: begin g = G_CODE3; a2 = A2_CODE3; a3 = A3_CODE3; a5 = A5_CODE3; a7 = A7_CODE3; end
            3'd4: begin g = G_CODE4; a2 = A2_CODE4; a3 = A3_CODE4; a5 = A5_CODE4; a7 = A7_CODE4; end
            3'd5: begin g = G_CODE5; a2 = A2_CODE5; a3 = A3_CODE5; a5 = A5_CODE5; a7 = A7_CODE5; end
            3'd6: begin g = G_CODE6; a2 = A2_CODE6; a3 = A3_CODE6; a5 = A5_CODE6; a7 = A7_CODE6; end
            default: begin g = G_CODE7; a2 = A2_CODE7; a3 = A3_CODE7; a5 = A5_CODE7; a7 = A7_CODE7; end
        endcase
        if (RANGE) begin
            c1 = C1_HIGH;  gx = GX_HIGH;  supply_gx = SUPPLY_GX_HIGH;  supply_cx = SUPPLY_CX_HIGH;
            c2 = C2_HIGH;  gy = GY_HIGH;  supply_gy = SUPPLY_GY_HIGH;  supply_cy = SUPPLY_CY_HIGH;
        end else begin
            c1 = C1_LOW;   gx = GX_LOW;   supply_gx = SUPPLY_GX_LOW;   supply_cx = SUPPLY_CX_LOW;
            c2 = C2_LOW;   gy = GY_LOW;   supply_gy = SUPPLY_GY_LOW;   supply_cy = SUPPLY_CY_LOW;
        end
    end

    // static pins are never left floating, checked 1 ns after a change
    always @(RANGE, TRIM2, TRIM1, TRIM0)
        #1 if ((^{RANGE, TRIM2, TRIM1, TRIM0}) === 1'bx)
            $error("railquietfilter: RANGE or TRIM pin unknown at %0t", $realtime);

    initial begin
        if (CELL_LAG < 4.0 * STEP)
            $fatal(1, "railquietfilter: cell lag %g s is below four model steps", CELL_LAG);
        vx = 0.0;
        vy = 0.0;
        i_in = 0.0;
        i_q = 0.0;
        i_i = 0.0;
        i_fb = 0.0;
        avdd_last = VDD_FIT;
    end

    // Heun step with the inputs held over the step
    real vin, supply, supply_slope;
    real dx1, dy1, din1, dq1, di1, dfb1;
    real dx2, dy2, din2, dq2, di2, dfb2;
    real x_mid, y_mid;

    always #(STEP_NS) begin
        vin          = INP - INN;
        supply       = AVDD - VDD_FIT;
        supply_slope = (AVDD - avdd_last) / STEP;
        avdd_last    = AVDD;

        dx1  = x_slope(vx, i_in, i_q, i_fb, supply, supply_slope);
        dy1  = y_slope(vy, i_i, supply, supply_slope);
        din1 = lag(vin, i_in);
        dq1  = lag(vx, i_q);
        di1  = lag(vx, i_i);
        dfb1 = lag(vy, i_fb);

        x_mid = vx + STEP * dx1;
        y_mid = vy + STEP * dy1;
        dx2  = x_slope(x_mid, i_in + STEP * din1, i_q + STEP * dq1, i_fb + STEP * dfb1, supply, supply_slope);
        dy2  = y_slope(y_mid, i_i + STEP * di1, supply, supply_slope);
        din2 = lag(vin, i_in + STEP * din1);
        dq2  = lag(x_mid, i_q + STEP * dq1);
        di2  = lag(x_mid, i_i + STEP * di1);
        dfb2 = lag(y_mid, i_fb + STEP * dfb1);

        vx   = vx + STEP * (dx1 + dx2) / 2.0;
        vy   = vy + STEP * (dy1 + dy2) / 2.0;
        i_in = i_in + STEP * (din1 + din2) / 2.0;
        i_q  = i_q + STEP * (dq1 + dq2) / 2.0;
        i_i  = i_i + STEP * (di1 + di2) / 2.0;
        i_fb = i_fb + STEP * (dfb1 + dfb2) / 2.0;
    end

    // source-follower buffers and their own supply coupling
    real vout;

    always @* begin
        vout = BUFFER_GAIN * vy + BUFFER_SUPPLY_GAIN * (AVDD - VDD_FIT) + BUFFER_SUPPLY_TIME * supply_slope;
        OUTP = VCM + BUFFER_SHIFT + vout / 2.0;
        OUTN = VCM + BUFFER_SHIFT - vout / 2.0;
    end

endmodule
