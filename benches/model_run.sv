`timescale 1ps/1fs

module model_run;

    real  pin_dbm;
    logic en;
    real  vpa, vdrv, vbias;
    real  pout_dbm, ipa_ma, idrv_ma, ibias_ma;
    logic ready;

    real  levels[$];
    bit   ready_seen;

    poppy_vband_model dut (
        .pin_dbm(pin_dbm), .en(en), .vpa(vpa), .vdrv(vdrv), .vbias(vbias),
        .pout_dbm(pout_dbm), .ipa_ma(ipa_ma), .idrv_ma(idrv_ma), .ibias_ma(ibias_ma), .ready(ready)
    );

    // LEVELS
    task automatic read_levels();
        string text, word;
        int    first;
        if (!$value$plusargs("levels=%s", text)) $fatal(1, "model_run: no +levels=L1,L2,... plusarg");
        first = 0;
        for (int i = 0; i <= text.len(); i++) begin
            if (i == text.len() || text[i] == ",") begin
                word = "";
                if (i > first) word = text.substr(first, i - 1);
                if (!dut.is_number(word)) $fatal(1, "model_run: level '%s' in '%s' is not a number", word, text);
                levels.push_back(word.atoreal());
                first = i + 1;
            end
        end
    endtask

    function automatic bit outputs_finite();
        return dut.finite(pout_dbm) && dut.finite(ipa_ma) && dut.finite(idrv_ma) && dut.finite(ibias_ma);
    endfunction

    // BURST AVERAGES
    real  last_change, ready_time;
    real  ipa_charge, idrv_charge, ibias_charge, ready_energy;
    real  held_ipa, held_idrv, held_ibias, held_pout;
    logic held_ready;
    bit   integrating;

    task automatic accumulate();
        real span;
        if (integrating) begin
            span = $realtime - last_change;
            ipa_charge   += held_ipa * span;
            idrv_charge  += held_idrv * span;
            ibias_charge += held_ibias * span;
            if (held_ready === 1'b1) begin
                ready_time   += span;
                ready_energy += 10.0 ** (held_pout / 10.0) * span;
            end
        end
        last_change = $realtime;
        held_ipa    = ipa_ma;
        held_idrv   = idrv_ma;
        held_ibias  = ibias_ma;
        held_pout   = pout_dbm;
        held_ready  = ready;
    endtask

    always @(ipa_ma, idrv_ma, ibias_ma, pout_dbm, ready) accumulate();

    always @(posedge ready) ready_seen = 1'b1;

    task automatic run_bursts(int count);
        real on_ns, off_ns, total;
        if (!$value$plusargs("on_ns=%f", on_ns)) on_ns = 100.0;
        if (!$value$plusargs("off_ns=%f", off_ns)) off_ns = 900.0;
        if (count <= 0 || on_ns <= 0.0 || off_ns <= 0.0)
            $fatal(1, "model_run: bursts %0d, on_ns %f and off_ns %f must be positive", count, on_ns, off_ns);

        accumulate();
        integrating = 1'b1;
        ipa_charge = 0.0;
        idrv_charge = 0.0;
        ibias_charge = 0.0;
        ready_time = 0.0;
        ready_energy = 0.0;
        repeat (count) begin
            en = 1'b1;
            #(on_ns * 1.0e3);
            en = 1'b0;
            #(off_ns * 1.0e3);
        end
        accumulate();
        if (!ready_seen) $fatal(1, "model_run: ready never rose within a %f ns burst", on_ns);

        total = count * (on_ns + off_ns) * 1.0e3;
        $display({"bursts %0d on_ns %.4f off_ns %.4f pin_dbm %.4f ipa_ma %.6g idrv_ma %.6g ibias_ma %.6g",
                  " pout_ready_dbm %.4f ready_pct %.4f"},
                 count, on_ns, off_ns, pin_dbm, ipa_charge / total, idrv_charge / total, ibias_charge / total,
                 10.0 * $log10(ready_energy / ready_time), 100.0 * ready_time / total);
    endtask

    // RUN
    initial begin
        int bursts;
        en = 1'b0;
        pin_dbm = -120.0;
        wait (dut.wake_ps > 0.0);  // the model has read its file
        vpa = dut.vpa_v;
        vdrv = dut.vdrv_v;
        vbias = dut.vbias_v;
        read_levels();
        pin_dbm = levels[0];
        #1000;

        if ($value$plusargs("bursts=%d", bursts)) begin
            run_bursts(bursts);
            $finish(0);
        end

        en = 1'b1;
        wait (ready === 1'b1);
        // ready marks -1 dB, so the levels are read once a has settled to 1
        #(dut.settle_ps - dut.wake_ps + 2.0 * dut.TICK_PS);

        foreach (levels[i]) begin
            pin_dbm = levels[i];
            #1;
            if (!outputs_finite()) $fatal(1, "model_run: output not finite at level %f", levels[i]);
            $display("level %.4f pout_dbm %.4f ipa_ma %.4f idrv_ma %.4f ibias_ma %.4f",
                     levels[i], pout_dbm, ipa_ma, idrv_ma, ibias_ma);
        end
        $finish(0);
    end

    initial begin
        wait (en === 1'b1);
        #(10.0 * dut.wake_ps);
        if (!ready_seen) $fatal(1, "model_run: ready did not rise within 10 x wake_ns = %f ns", 10.0 * dut.wake_ns);
    end

endmodule
