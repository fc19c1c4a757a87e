`timescale 1ps/1fs

module tb_model;

    localparam real FLOOR_DBM = -120.0;
    localparam real TICK_PS = 10.0;
    localparam real LAW_DB = 1.0e-6;
    localparam real LAW_MA = 1.0e-6;
    localparam real HAND_DB = 0.01;

    // TYPICAL MODEL (+params)
    real  pin_dbm, vpa, vdrv, vbias;
    logic en;                            // left X until the reset check
    real  pout_dbm, ipa_ma, idrv_ma, ibias_ma;
    logic ready;

    poppy_vband_model dut (
        .pin_dbm(pin_dbm), .en(en), .vpa(vpa), .vdrv(vdrv), .vbias(vbias),
        .pout_dbm(pout_dbm), .ipa_ma(ipa_ma), .idrv_ma(idrv_ma), .ibias_ma(ibias_ma), .ready(ready)
    );

    // KNOWN-ANSWER MODELS (+known, +expansion)
    real  known_pin_dbm, known_vpa;
    logic known_en;
    real  known_pout_dbm, known_ipa_ma, known_idrv_ma, known_ibias_ma;
    logic known_ready;

    poppy_vband_model #(.PLUSARG("known")) known (
        .pin_dbm(known_pin_dbm), .en(known_en), .vpa(known_vpa), .vdrv(0.65), .vbias(3.3),
        .pout_dbm(known_pout_dbm), .ipa_ma(known_ipa_ma), .idrv_ma(known_idrv_ma),
        .ibias_ma(known_ibias_ma), .ready(known_ready)
    );

    real  second_pin_dbm;
    logic second_en;
    real  second_pout_dbm, second_ipa_ma, second_idrv_ma, second_ibias_ma;
    logic second_ready;

    poppy_vband_model #(.PLUSARG("expansion")) second (
        .pin_dbm(second_pin_dbm), .en(second_en), .vpa(0.8), .vdrv(0.65), .vbias(3.3),
        .pout_dbm(second_pout_dbm), .ipa_ma(second_ipa_ma), .idrv_ma(second_idrv_ma),
        .ibias_ma(second_ibias_ma), .ready(second_ready)
    );

    // REFERENCE LAW
    // Written apart from the model, with r/(1+r) taken as y0/(y0+S).
    function automatic real law_mw(real drive_dbm, real supply);
        real saturation_mw, linear_mw, expanded_mw;
        saturation_mw = 10.0 ** (dut.sat_dbm / 10.0) * (supply / dut.vpa_v) * (supply / dut.vpa_v);
        linear_mw = 10.0 ** ((drive_dbm + dut.gain_db) / 10.0);
        expanded_mw = linear_mw * 10.0 ** (dut.expansion_db / 10.0 * linear_mw / (linear_mw + saturation_mw));
        return expanded_mw / (1.0 + (expanded_mw / saturation_mw) ** dut.knee) ** (1.0 / dut.knee);
    endfunction

    function automatic real law_dbm(real drive_dbm, real supply);
        return 10.0 * $log10(law_mw(drive_dbm, supply));
    endfunction

    function automatic real drive_state(real drive_dbm, real supply);
        return law_mw(drive_dbm, supply) / (10.0 ** (dut.sat_dbm / 10.0) * (supply / dut.vpa_v) ** 2);
    endfunction

    function automatic real tau_ps();
        return dut.wake_ns * 1.0e3 / -$ln(1.0 - 10.0 ** (-0.05));
    endfunction

    // CHECKS
    function automatic bit finite(real value);
        return value - value == 0.0;
    endfunction

    task automatic expect_near(string what, real actual, real expected, real tolerance);
        if (!finite(actual) || (actual > expected ? actual - expected : expected - actual) > tolerance)
            $fatal(1, "%s is %.9f at %.3f ps, expected %.9f within %g", what, actual, $realtime, expected, tolerance);
    endtask

    task automatic expect_bit(string what, logic actual, logic expected);
        if (actual !== expected) $fatal(1, "%s is %b at %.3f ps, expected %b", what, actual, $realtime, expected);
    endtask

    task automatic watch(string who, real pout, real ipa, real idrv, real ibias, logic ready_state);
        if (ready_state !== 1'b0 && ready_state !== 1'b1)
            $fatal(1, "%s: ready is unknown (%b) at %.3f ps", who, ready_state, $realtime);
        if (!finite(pout)) $fatal(1, "%s: pout_dbm is unknown or NaN (%f) at %.3f ps", who, pout, $realtime);
        if (!finite(ipa)) $fatal(1, "%s: ipa_ma is unknown or NaN (%f) at %.3f ps", who, ipa, $realtime);
        if (!finite(idrv)) $fatal(1, "%s: idrv_ma is unknown or NaN (%f) at %.3f ps", who, idrv, $realtime);
        if (!finite(ibias)) $fatal(1, "%s: ibias_ma is unknown or NaN (%f) at %.3f ps", who, ibias, $realtime);
    endtask

    task automatic watch_all();
        watch("dut", pout_dbm, ipa_ma, idrv_ma, ibias_ma, ready);
        watch("known", known_pout_dbm, known_ipa_ma, known_idrv_ma, known_ibias_ma, known_ready);
        watch("second", second_pout_dbm, second_ipa_ma, second_idrv_ma, second_ibias_ma, second_ready);
    endtask

    task automatic expect_disabled(string when);
        expect_bit({when, ": ready"}, ready, 1'b0);
        expect_near({when, ": pout_dbm"}, pout_dbm, FLOOR_DBM, 0.0);
        expect_near({when, ": ipa_ma"}, ipa_ma, dut.ipa_off_ma, 0.0);
        expect_near({when, ": idrv_ma"}, idrv_ma, dut.idrv_off_ma, 0.0);
        expect_near({when, ": ibias_ma"}, ibias_ma, dut.ibias_off_ma, 0.0);
    endtask

    task automatic expect_law(string when, real supply);
        real u;
        u = drive_state(pin_dbm, supply);
        expect_near({when, ": pout_dbm"}, pout_dbm, law_dbm(pin_dbm, supply), LAW_DB);
        expect_near({when, ": ipa_ma"}, ipa_ma,
                    (dut.ipa_idle_ma + dut.ipa_rise_ma * u ** dut.ipa_power) * supply / dut.vpa_v, LAW_MA);
        expect_near({when, ": idrv_ma"}, idrv_ma, dut.idrv_idle_ma + dut.idrv_rise_ma * u ** dut.idrv_power, LAW_MA);
        expect_near({when, ": ibias_ma"}, ibias_ma,
                    dut.ibias_idle_ma + dut.ibias_rise_ma * u ** dut.ibias_power, LAW_MA);
    endtask

    // MONITOR
    always @(pout_dbm, ipa_ma, idrv_ma, ibias_ma, ready) watch("dut", pout_dbm, ipa_ma, idrv_ma, ibias_ma, ready);
    always @(known_pout_dbm, known_ipa_ma, known_idrv_ma, known_ibias_ma, known_ready)
        watch("known", known_pout_dbm, known_ipa_ma, known_idrv_ma, known_ibias_ma, known_ready);
    always @(second_pout_dbm, second_ipa_ma, second_idrv_ma, second_ibias_ma, second_ready)
        watch("second", second_pout_dbm, second_ipa_ma, second_idrv_ma, second_ibias_ma, second_ready);

    real         ready_fall;
    int unsigned ticks;
    always @(negedge ready) ready_fall = $realtime;
    always @(dut.tick) ticks++;

    initial begin
        #1.0e9;
        $fatal(1, "testbench still running at 1 ms");
    end

    // SEQUENCE
    real rise, settle_ps, vpa_first_ma, pout_first_dbm, final_dbm;

    initial begin
        known_en = 1'b0;
        second_en = 1'b0;
        pin_dbm = 6.0;
        vpa = 0.76;
        vdrv = 0.65;
        vbias = 3.3;
        known_vpa = 0.8;

        // reset with EN unknown, then low
        #0.001;
        watch_all();
        expect_disabled("EN unknown at time 0");
        #1000;
        expect_disabled("EN unknown at 1 ns");
        en = 1'b0;
        #0.001;
        expect_disabled("EN low at reset");
        settle_ps = 7.0 * dut.wake_ns * 1.0e3;

        // drive sweep against the reference law
        en = 1'b1;
        #(settle_ps);
        expect_bit("ready after the wake-up", ready, 1'b1);
        for (int step = 0; step <= 160; step++) begin
            pin_dbm = -30.0 + 0.25 * step;
            #1;
            expect_law($sformatf("sweep at %.2f dBm", pin_dbm), vpa);
        end

        // currents and VPA scaling at 0 dBm
        pin_dbm = 0.0;
        #1;
        expect_law("0 dBm", vpa);
        vpa_first_ma = ipa_ma;
        pout_first_dbm = pout_dbm;
        vpa = 1.05 * dut.vpa_v;
        pin_dbm = 20.0 * $log10(1.05);
        #1;
        expect_law("VPA x 1.05", vpa);
        expect_near("VPA current at VPA x 1.05", ipa_ma, 1.05 * vpa_first_ma, LAW_MA);
        expect_near("Pout at VPA x 1.05", pout_dbm, pout_first_dbm + 20.0 * $log10(1.05), LAW_DB);
        pin_dbm = 6.0;
        #1;
        expect_law("Psat at VPA x 1.05", vpa);
        vpa = dut.vpa_v;
        #1;
        final_dbm = law_dbm(6.0, vpa);
        expect_near("Psat", pout_dbm, final_dbm, LAW_DB);

        // an idle model schedules nothing
        ticks = 0;
        #100000;
        if (ticks != 0) $fatal(1, "%0d wake-up ticks while idle", ticks);

        // EN toggle with drive present
        en = 1'b0;
        rise = $realtime;
        #0.001;
        expect_disabled("EN low");
        expect_near("ready fall time", ready_fall, rise, 0.0);
        #100000;
        expect_disabled("EN low for 100 ns");
        en = 1'b1;
        rise = $realtime;
        #0.001;
        expect_near("pout_dbm at the EN rise", pout_dbm, FLOOR_DBM, 0.0);
        expect_bit("ready at the EN rise", ready, 1'b0);
        #2000;
        expect_near("pout_dbm 2 ns into the wake-up", pout_dbm,
                    final_dbm + 20.0 * $log10(1.0 - $exp(-2000.0 / tau_ps())), LAW_DB);
        expect_bit("ready 2 ns into the wake-up", ready, 1'b0);
        @(posedge ready);
        expect_near("wake-up time, ps", $realtime - rise, dut.wake_ns * 1.0e3, TICK_PS);
        expect_near("pout_dbm below final at ready", final_dbm - pout_dbm, 1.0, 0.01);
        #(settle_ps);
        expect_law("after the second wake-up", vpa);

        // EN falls and rises again inside a wake-up
        en = 1'b0;
        #3000;
        en = 1'b1;
        #3000;
        en = 1'b0;
        #0.001;
        expect_disabled("EN low inside the wake-up");
        #1000;
        en = 1'b1;
        rise = $realtime;
        @(posedge ready);
        expect_near("wake-up time after a short pulse, ps", $realtime - rise, dut.wake_ns * 1.0e3, TICK_PS);
        #(settle_ps);
        expect_law("after the short pulse", vpa);

        // supplies outside the fitted range
        vdrv = 0.85 * dut.vdrv_v;
        #1;
        expect_bit("ready with VDRV 15 % low", ready, 1'b0);
        vdrv = dut.vdrv_v;
        vpa = 0.45 * dut.vpa_v;
        #1;
        expect_bit("ready with VPA at 0.45 x", ready, 1'b0);
        vpa = dut.vpa_v;
        #1;
        expect_bit("ready with supplies restored", ready, 1'b1);
        expect_law("supplies restored", vpa);

        // a NaN input holds the outputs disabled
        pin_dbm = $bitstoreal(64'h7ff8_0000_0000_0000);
        #1;
        expect_disabled("NaN drive");
        pin_dbm = 6.0;
        #1;
        expect_law("drive restored", vpa);

        // known answers, worked by hand in the comments
        known_en = 1'b1;
        second_en = 1'b1;
        #(7.0 * 5.0e3);

        // knee 1, no expansion, G0 10 dB, S 10 mW:
        //   0 dBm: y = 10 mW, P = 10 / (1 + 1) = 5 mW = 6.9897 dBm, u = 0.5
        //   +6 dBm: y = 39.8107 mW, P = 39.8107 / 4.98107 = 7.99240 mW = 9.0268 dBm
        //   -4 dBm: y = 3.98107 mW, P = 3.98107 / 1.398107 = 2.84747 mW = 4.5446 dBm
        known_pin_dbm = 0.0;
        #1;
        expect_near("known gain at 0 dBm", known_pout_dbm - known_pin_dbm, 6.9897, HAND_DB);
        // u = 0.5: 20 + 40 * 0.5, 10 + 20 * 0.25, 1 + 0.5 * 0.5
        expect_near("known ipa_ma at 0 dBm", known_ipa_ma, 40.0, LAW_MA);
        expect_near("known idrv_ma at 0 dBm", known_idrv_ma, 15.0, LAW_MA);
        expect_near("known ibias_ma at 0 dBm", known_ibias_ma, 1.25, LAW_MA);
        known_pin_dbm = 6.0;
        #1;
        expect_near("known Psat", known_pout_dbm, 9.0268, HAND_DB);
        known_pin_dbm = -4.0;
        #1;
        expect_near("known gain at -4 dBm", known_pout_dbm - known_pin_dbm, 8.5446, HAND_DB);

        // VPA x 1.05 with the drive raised by 20 log 1.05 = 0.4238 dB keeps u = 0.5, so IPA = 40 * 1.05
        known_vpa = 0.84;
        known_pin_dbm = 20.0 * $log10(1.05);
        #1;
        expect_near("known Pout at VPA x 1.05", known_pout_dbm, 6.9897 + 0.4238, HAND_DB);
        expect_near("known ipa_ma at VPA x 1.05", known_ipa_ma, 42.0, LAW_MA);

        // expansion 2 dB, knee 2, G0 10 dB, S 10 mW, at 0 dBm:
        //   y0 = 10 mW, r = 1, y = 10 * 10^(0.2 * 0.5) = 12.5893 mW
        //   P = 12.5893 / (1 + 1.25893^2)^(1/2) = 12.5893 / 1.60776 = 7.8303 mW = 8.9378 dBm
        //   a swapped sign gives 7.9378 dBm, a knee of 4 gives 9.6361 dBm, a knee of 1 gives 7.4610 dBm
        second_pin_dbm = 0.0;
        #1;
        expect_near("expansion Pout at 0 dBm", second_pout_dbm, 8.9378, HAND_DB);
        // at +6 dBm: y0 = 39.8107 mW, r = 3.98107, y = 39.8107 * 10^(0.2 * 0.79924) = 57.5239 mW
        //   P = 57.5239 / (1 + 5.75239^2)^(1/2) = 57.5239 / 5.83866 = 9.8522 mW = 9.9353 dBm
        second_pin_dbm = 6.0;
        #1;
        expect_near("expansion Psat", second_pout_dbm, 9.9353, HAND_DB);

        watch_all();
        $display("PASS");
        $finish;
    end

endmodule
