// Real-number model of the poppy_vband amplifier, not for synthesis.
`timescale 1ps/1fs

module poppy_vband_model #(
    parameter string PLUSARG = "params"  // plusarg that names the parameter file
) (
    input  real  pin_dbm,
    input  logic en,
    input  real  vpa,
    input  real  vdrv,
    input  real  vbias,
    output real  pout_dbm,
    output real  ipa_ma,
    output real  idrv_ma,
    output real  ibias_ma,
    output logic ready
);

    localparam real FLOOR_DBM = -120.0;
    localparam real TICK_PS = 10.0;
    localparam real SETTLED = 1.0e-6;    // wake-up ticks stop when a is this close to 1
    localparam int  NAMES = 21;
    localparam int  LINE_BYTES = 256;

    // FITTED PARAMETERS
    string corner;
    real vpa_v, vdrv_v, vbias_v;
    real gain_db, expansion_db, sat_dbm, knee;
    real ipa_idle_ma, ipa_rise_ma, ipa_power;
    real idrv_idle_ma, idrv_rise_ma, idrv_power;
    real ibias_idle_ma, ibias_rise_ma, ibias_power;
    real ipa_off_ma, idrv_off_ma, ibias_off_ma;
    real wake_ns;

    string params_file;

    // WAKE-UP STATE
    real         tau_ps, wake_ps, settle_ps;
    real         t_en;                   // time of the last EN rise, ps
    bit          enabled;
    int unsigned rises;
    event        tick;

    bit supply_warned;
    bit input_failed;

    // PARAMETER FILE
    function automatic string name_of(int index);
        case (index)
            0:  return "corner";
            1:  return "vpa_v";
            2:  return "vdrv_v";
            3:  return "vbias_v";
            4:  return "gain_db";
            5:  return "expansion_db";
            6:  return "sat_dbm";
            7:  return "knee";
            8:  return "ipa_idle_ma";
            9:  return "ipa_rise_ma";
            10: return "ipa_power";
            11: return "idrv_idle_ma";
            12: return "idrv_rise_ma";
            13: return "idrv_power";
            14: return "ibias_idle_ma";
            15: return "ibias_rise_ma";
            16: return "ibias_power";
            17: return "ipa_off_ma";
            18: return "idrv_off_ma";
            19: return "ibias_off_ma";
            20: return "wake_ns";
            default: return "";
        endcase
    endfunction

    function automatic int index_of(string name);
        for (int index = 0; index < NAMES; index++) begin
            if (name_of(index) == name) return index;
        end
        return -1;
    endfunction

    task automatic store(int index, real value);
        case (index)
            1:  vpa_v = value;
            2:  vdrv_v = value;
            3:  vbias_v = value;
            4:  gain_db = value;
            5:  expansion_db = value;
            6:  sat_dbm = value;
            7:  knee = value;
            8:  ipa_idle_ma = value;
            9:  ipa_rise_ma = value;
            10: ipa_power = value;
            11: idrv_idle_ma = value;
            12: idrv_rise_ma = value;
            13: idrv_power = value;
            14: ibias_idle_ma = value;
            15: ibias_rise_ma = value;
            16: ibias_power = value;
            17: ipa_off_ma = value;
            18: idrv_off_ma = value;
            19: ibias_off_ma = value;
            20: wake_ns = value;
            default: ;
        endcase
    endtask

    // Icarus reads "\r" as a plain r, so the control characters are given by code.
    function automatic bit is_space(byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_word(string text);
        if (text.len() == 0) return 1'b0;
        for (int i = 0; i < text.len(); i++) begin
            if (!(is_digit(text[i]) || text[i] == "_" || (text[i] >= "a" && text[i] <= "z")
                  || (text[i] >= "A" && text[i] <= "Z")))
                return 1'b0;
        end
        return 1'b1;
    endfunction

    // Only plain decimal numbers pass, because atoreal stops quietly at the first stray character.
    function automatic bit is_number(string text);
        int i = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 1'b0;
        end
        return i == text.len();
    endfunction

    function bit finite(real value);
        return value - value == 0.0;
    endfunction

    // Counts the words of a line up to its first '#' and returns the first two
    task automatic split(input string line, output int count, output string name, output string value);
        int first;
        int last;
        count = 0;
        first = -1;
        name = "";
        value = "";
        last = line.len();
        for (int i = line.len() - 1; i >= 0; i--) begin
            if (line[i] == "#") last = i;
        end
        for (int i = 0; i <= last; i++) begin
            if (i == last || is_space(line[i])) begin
                if (first >= 0) begin
                    if (count == 0) name = line.substr(first, i - 1);
                    if (count == 1) value = line.substr(first, i - 1);
                    count++;
                    first = -1;
                end
            end else if (first < 0) begin
                first = i;
            end
        end
    endtask

    task automatic load();
        int    channel;
        int    line_number = 0;
        int    count;
        int    index;
        reg [8*LINE_BYTES-1:0] buffer;  // Icarus 12 reads lines into a reg only
        string line;
        string name;
        string text;
        real   value;
        bit    seen[NAMES];

        if (!$value$plusargs({PLUSARG, "=%s"}, params_file))
            $fatal(1, "poppy_vband_model: no +%s=FILE plusarg", PLUSARG);
        channel = $fopen(params_file, "r");
        if (channel == 0) $fatal(1, "poppy_vband_model: cannot read %s", params_file);

        for (int i = 0; i < NAMES; i++) seen[i] = 1'b0;
        while ($fgets(buffer, channel) != 0) begin
            line = string'(buffer);
            line_number++;
            if (line.len() == LINE_BYTES && line[LINE_BYTES - 1] != 8'd10)
                $fatal(1, "poppy_vband_model: %s line %0d is longer than %0d characters",
                       params_file, line_number, LINE_BYTES - 1);
            split(line, count, name, text);
            if (count != 0) begin
                if (count != 2)
                    $fatal(1, "poppy_vband_model: %s line %0d: expected 'name value', got %0d words",
                           params_file, line_number, count);
                index = index_of(name);
                if (index < 0)
                    $fatal(1, "poppy_vband_model: %s line %0d: unknown name '%s'",
                           params_file, line_number, name);
                if (seen[index])
                    $fatal(1, "poppy_vband_model: %s line %0d: '%s' given twice",
                           params_file, line_number, name);
                seen[index] = 1'b1;

                if (index == 0) begin
                    if (!is_word(text))
                        $fatal(1, "poppy_vband_model: %s line %0d: corner '%s' is not a word",
                               params_file, line_number, text);
                    corner = text;
                end else begin
                    value = text.atoreal();
                    if (!is_number(text) || !finite(value))
                        $fatal(1, "poppy_vband_model: %s line %0d: %s value '%s' is not a finite real number",
                               params_file, line_number, name, text);
                    store(index, value);
                end
            end
        end
        $fclose(channel);

        for (int i = 0; i < NAMES; i++) begin
            if (!seen[i]) $fatal(1, "poppy_vband_model: %s has no value for %s", params_file, name_of(i));
        end
        if (vpa_v <= 0.0 || vdrv_v <= 0.0 || vbias_v <= 0.0)
            $fatal(1, "poppy_vband_model: %s: vpa_v, vdrv_v and vbias_v must be positive", params_file);
        if (knee <= 0.0) $fatal(1, "poppy_vband_model: %s: knee must be positive", params_file);
        if (wake_ns <= 0.0) $fatal(1, "poppy_vband_model: %s: wake_ns must be positive", params_file);
    endtask

    // AM-AM AND CURRENT LAW
    // The results are kept until pin_dbm or vpa moves, so a wake-up tick only rescales them.
    real law_pin_dbm, law_vpa;           // inputs of the kept results
    bit  law_kept;
    real p_mw, ipa_on_ma, idrv_on_ma, ibias_on_ma;

    // The drive is capped at +100 dBm so that no power below overflows.
    task steady();
        real x, s, y0, r, y, u;
        x  = 10.0 ** ((pin_dbm < 100.0 ? pin_dbm : 100.0) / 10.0);
        s  = 10.0 ** (sat_dbm / 10.0) * (vpa / vpa_v) ** 2;
        y0 = x * 10.0 ** (gain_db / 10.0);
        if (s > 0.0) begin
            r = y0 / s;
            y = y0 * 10.0 ** ((expansion_db / 10.0) * r / (1.0 + r));
            p_mw = y / (1.0 + (y / s) ** knee) ** (1.0 / knee);
            u = p_mw / s;
        end else begin
            p_mw = 0.0;
            u = 0.0;
        end
        ipa_on_ma   = (ipa_idle_ma + ipa_rise_ma * u ** ipa_power) * (vpa / vpa_v);
        idrv_on_ma  = idrv_idle_ma + idrv_rise_ma * u ** idrv_power;
        ibias_on_ma = ibias_idle_ma + ibias_rise_ma * u ** ibias_power;
        law_pin_dbm = pin_dbm;
        law_vpa = vpa;
        law_kept = 1'b1;
    endtask

    task disable_outputs();
        pout_dbm = FLOOR_DBM;
        ipa_ma   = ipa_off_ma;
        idrv_ma  = idrv_off_ma;
        ibias_ma = ibias_off_ma;
        ready    = 1'b0;
    endtask

    // A NaN or infinite term makes each sum below non-finite.
    task refresh();
        real elapsed, a, pout;
        bit  inputs_finite, in_range, law_finite;

        inputs_finite = finite(pin_dbm + vpa + vdrv + vbias);
        if (!inputs_finite && !input_failed)
            $error("poppy_vband_model: input not finite (pin_dbm %f vpa %f vdrv %f vbias %f), outputs held disabled",
                   pin_dbm, vpa, vdrv, vbias);

        in_range = vdrv >= 0.9 * vdrv_v && vdrv <= 1.1 * vdrv_v
                && vbias >= 0.9 * vbias_v && vbias <= 1.1 * vbias_v
                && vpa >= 0.5 * vpa_v && vpa <= 1.2 * vpa_v;
        if (in_range || !inputs_finite) begin
            supply_warned = 1'b0;
        end else if (enabled && !supply_warned) begin
            $warning("poppy_vband_model: vpa %f vdrv %f vbias %f outside the range fitted at %s, ready held low",
                     vpa, vdrv, vbias, corner);
            supply_warned = 1'b1;
        end

        law_finite = 1'b1;
        a = 0.0;
        elapsed = 0.0;
        pout = FLOOR_DBM;
        if (enabled && inputs_finite) begin
            if (!law_kept || pin_dbm != law_pin_dbm || vpa != law_vpa) steady();
            elapsed = $realtime - t_en;
            a = elapsed >= settle_ps ? 1.0 : 1.0 - $exp(-elapsed / tau_ps);
            pout = p_mw > 0.0 && a > 0.0 ? 10.0 * $log10(p_mw) + 20.0 * $log10(a) : FLOOR_DBM;
            law_finite = finite(pout + ipa_on_ma + idrv_on_ma + ibias_on_ma);
            if (!law_finite && !input_failed)
                $error("poppy_vband_model: law not finite at pin_dbm %f vpa %f, outputs held disabled",
                       pin_dbm, vpa);
        end
        input_failed = !inputs_finite || !law_finite;

        if (enabled && !input_failed) begin
            pout_dbm = pout > FLOOR_DBM ? pout : FLOOR_DBM;
            ipa_ma   = ipa_off_ma + a * (ipa_on_ma - ipa_off_ma);
            idrv_ma  = idrv_off_ma + a * (idrv_on_ma - idrv_off_ma);
            ibias_ma = ibias_off_ma + a * (ibias_on_ma - ibias_off_ma);
            // Delays round to the 1 fs precision, so the wake-up point is matched within 1 fs.
            ready    = in_range && elapsed >= wake_ps - 1.0e-3;
        end else begin
            disable_outputs();
        end
    endtask

    // BEHAVIOUR
    // One process loads the file and then answers every input change, so that inputs set at
    // time 0 before the file is read are still seen.
    initial begin
        load();
        wake_ps   = wake_ns * 1.0e3;
        tau_ps    = wake_ps / $ln(1.0 / (1.0 - 10.0 ** (-1.0 / 20.0)));
        settle_ps = tau_ps * $ln(1.0 / SETTLED);
        forever begin
            if (en === 1'b1 && !enabled) begin
                enabled = 1'b1;
                t_en = $realtime;
                rises++;
            end else if (en !== 1'b1) begin
                enabled = 1'b0;
            end
            refresh();
            @(en, pin_dbm, vpa, vdrv, vbias, tick);
        end
    end

    // Ticks run only while waking, so an idle model adds no events.
    initial begin : wake_ticks
        int unsigned served;
        real         start, elapsed, step;
        bit          ready_due;
        served = 0;
        forever begin
            wait (rises != served);
            served = rises;
            start = t_en;
            ready_due = 1'b1;
            do begin
                elapsed = $realtime - start;
                step = TICK_PS;
                if (ready_due && elapsed + step >= wake_ps) begin
                    if (wake_ps - elapsed > 1.0e-3) step = wake_ps - elapsed;
                    ready_due = 1'b0;
                end
                // verilator lint_off ZERODLY
                #(step);  // never shorter than 1 fs, the time precision
                // verilator lint_on ZERODLY
                if (served == rises) -> tick;
            end while (served == rises && enabled && $realtime - start < settle_ps);
        end
    end

endmodule
