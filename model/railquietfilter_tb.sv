// ==========================================================================
// railquietfilter_tb.sv  tone testbench of the filter model
// ==========================================================================
`timescale 1ns / 1ps

module railquietfilter_tb;

    `include "railquietfilter_params.svh"

    localparam real PI      = 3.14159265358979;
    localparam real STEP_NS = 5.0;

    real  inp, inn, outp, outn, vcm, avdd;
    logic range_pin, trim2, trim1, trim0;

    railquietfilter dut (
        .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn), .VCM(vcm), .AVDD(avdd),
        .RANGE(range_pin), .TRIM2(trim2), .TRIM1(trim1), .TRIM0(trim0)
    );

    // run settings
    string  out_name;
    real    freq, amp, freq2, amp2, supply_freq, supply_amp, start, stop, now, vin;
    integer range_value, trim_value, every, file, count;

    initial begin
        if (!$value$plusargs("out=%s", out_name)) $fatal(1, "railquietfilter_tb: +out=FILE is required");
        if (!$value$plusargs("stop=%f", stop)) $fatal(1, "railquietfilter_tb: +stop is required");
        if (!$value$plusargs("freq=%f", freq)) freq = 0.0;
        if (!$value$plusargs("amp=%f", amp)) amp = 0.0;
        if (!$value$plusargs("freq2=%f", freq2)) freq2 = 0.0;
        if (!$value$plusargs("amp2=%f", amp2)) amp2 = 0.0;
        if (!$value$plusargs("supply_freq=%f", supply_freq)) supply_freq = 0.0;
        if (!$value$plusargs("supply_amp=%f", supply_amp)) supply_amp = 0.0;
        if (!$value$plusargs("start=%f", start)) start = 0.0;
        if (!$value$plusargs("range=%d", range_value)) range_value = 0;
        if (!$value$plusargs("trim=%d", trim_value)) trim_value = TRIM_CODE;
        if (!$value$plusargs("every=%d", every)) every = 1;

        range_pin = range_value[0];
        {trim2, trim1, trim0} = trim_value[2:0];
        file = $fopen(out_name, "w");
        if (file == 0) $fatal(1, "railquietfilter_tb: cannot write %s", out_name);

        // inputs change 1 ns after each model step, outputs are read 2.5 ns after it
        count = 0;
        #1;
        forever begin
            now  = $realtime * 1e-9;
            vin  = amp * $sin(2.0 * PI * freq * now) + amp2 * $sin(2.0 * PI * freq2 * now);
            vcm  = VCM_FIT;
            inp  = VCM_FIT + vin / 2.0;
            inn  = VCM_FIT - vin / 2.0;
            avdd = VDD_FIT + supply_amp * $sin(2.0 * PI * supply_freq * now);
            #1.5;
            if (now >= start && count % every == 0)
                $fwrite(file, "%.9e %.9e %.9e %.9e\n", $realtime * 1e-9, vin, outp - outn, avdd);
            count = count + 1;
            if (now >= stop) begin
                $fclose(file);
                $finish;
            end
            #(STEP_NS - 1.5);
        end
    end

endmodule
