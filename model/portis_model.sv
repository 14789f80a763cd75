// complex numbers as two packed doubles, since Icarus has no unpacked structs
typedef logic [127:0] complex_t;
typedef logic [511:0] abcd_t;
typedef logic [383:0] sparam_t;

function automatic complex_t cx(input real re, input real im);
    return {$realtobits(re), $realtobits(im)};
endfunction

function automatic real re(input complex_t a);
    return $bitstoreal(a[127:64]);
endfunction

function automatic real im(input complex_t a);
    return $bitstoreal(a[63:0]);
endfunction

function automatic complex_t cadd(input complex_t a, input complex_t b);
    return cx(re(a) + re(b), im(a) + im(b));
endfunction

function automatic complex_t csub(input complex_t a, input complex_t b);
    return cx(re(a) - re(b), im(a) - im(b));
endfunction

function automatic complex_t cmul(input complex_t a, input complex_t b);
    return cx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
endfunction

function automatic complex_t cdiv(input complex_t a, input complex_t b);
    real d;
    d = re(b) * re(b) + im(b) * im(b);
    return cx((re(a) * re(b) + im(a) * im(b)) / d, (im(a) * re(b) - re(a) * im(b)) / d);
endfunction

function automatic real cabs(input complex_t a);
    return $sqrt(re(a) * re(a) + im(a) * im(a));
endfunction

function automatic complex_t parallel(input complex_t a, input complex_t b);
    return cdiv(cmul(a, b), cadd(a, b));
endfunction

function automatic real db(input real magnitude);
    return 20.0 * $log10(magnitude);
endfunction

// two-port chain matrices {A, B, C, D}
function automatic abcd_t series(input complex_t z);
    return {cx(1, 0), z, cx(0, 0), cx(1, 0)};
endfunction

function automatic abcd_t shunt(input complex_t y);
    return {cx(1, 0), cx(0, 0), y, cx(1, 0)};
endfunction

function automatic abcd_t cascade(input abcd_t m, input abcd_t n);
    complex_t a, b, c, d, e, f, g, h;
    {a, b, c, d} = m;
    {e, f, g, h} = n;
    return {cadd(cmul(a, e), cmul(b, g)), cadd(cmul(a, f), cmul(b, h)),
            cadd(cmul(c, e), cmul(d, g)), cadd(cmul(c, f), cmul(d, h))};
endfunction

// impedance into a two-port loaded with z
function automatic complex_t input_impedance(input abcd_t m, input complex_t z);
    complex_t a, b, c, d;
    {a, b, c, d} = m;
    return cdiv(cadd(cmul(a, z), b), cadd(cmul(c, z), d));
endfunction

// output over input voltage of a two-port loaded with z
function automatic complex_t voltage_ratio(input abcd_t m, input complex_t z);
    complex_t a, b, c, d;
    {a, b, c, d} = m;
    return cdiv(z, cadd(cmul(a, z), b));
endfunction

module portis_model;

    localparam real PI = 3.141592653589793;

    // thin-film line, one pi section per quarter wave at f0
    localparam real Z0 = 50.0;
    localparam real F0 = 50e9;
    localparam real Q = 20.0;
    localparam real L_LINE = Z0 / (2 * PI * F0);
    localparam real C_LINE = 1.0 / (2 * PI * F0 * Z0);
    localparam real R_LINE = 2 * PI * F0 * L_LINE / Q;
    // the idle arm takes the whole throw-end capacitance of the section
    localparam real C_THROW = 0.0;

    // npn13G2 breakdown from the kit's process specification
    localparam real BVCEO_MIN = 1.4;
    localparam real BVCEO_TARGET = 1.6;

    localparam real BAND_LOW = 42e9;
    localparam real BAND_HIGH = 58e9;
    localparam int BAND_POINTS = 17;
    localparam real FEED_LOW = 0.3;
    localparam real SETTLED = 0.1;

    // block figures; state 0 biases the rx arm (route to tx), state 1 the tx arm
    // biased arm: base current and resistance at each code, block and device reactance as series L and C
    real ib [0:31];
    real r_on [0:31];
    real l_on [0:1];
    real c_on [0:1];
    // idle arm: series R, L and C
    real r_off [0:1];
    real l_off [0:1];
    real c_off [0:1];
    // drawn loop of the tx (0) and rx (1) arm, estimated from the layout
    real l_loop [0:1];
    // feed time constants after a sel edge into the state
    real delay_on [0:1];
    real tau_on [0:1];
    real delay_off [0:1];
    real tau_off [0:1];
    real v_feed [0:1];
    // idle arm under a large tone: collector clamp and collector over port swing
    real v_clamp [0:1];
    real swing_ratio [0:1];

    function automatic int slot(input int state, input int code);
        return state * 16 + code;
    endfunction

    // code 0 is read as full scale by the steering stage
    function automatic int drive(input int code);
        return code == 0 ? 15 : code;
    endfunction

    // biased arm resistance against base current, linear in 1/ib between the block points
    function automatic real resistance(input int state, input real base);
        int code, low, high;
        real share;
        low = 0;
        high = 0;
        for (code = 1; code <= 15; code++) begin
            if (ib[slot(state, code)] <= base && (low == 0 || ib[slot(state, code)] > ib[slot(state, low)]))
                low = code;
            if (ib[slot(state, code)] >= base && (high == 0 || ib[slot(state, code)] < ib[slot(state, high)]))
                high = code;
        end
        if (low == 0)
            return r_on[slot(state, high)];
        if (high == 0 || high == low)
            return r_on[slot(state, low)];
        share = (1.0 / base - 1.0 / ib[slot(state, low)]) / (1.0 / ib[slot(state, high)] - 1.0 / ib[slot(state, low)]);
        return r_on[slot(state, low)] + share * (r_on[slot(state, high)] - r_on[slot(state, low)]);
    endfunction

    function automatic complex_t series_rlc(input real r, input real l, input real c, input real frequency);
        real w;
        w = 2 * PI * frequency;
        return cx(r, w * l - 1.0 / (w * c));
    endfunction

    // arms at their throws, through the loop
    function automatic complex_t biased_arm(input int state, input int code, input real frequency);
        return cadd(series_rlc(resistance(state, ib[slot(state, drive(code))]), l_on[state], c_on[state], frequency),
                    cx(0, 2 * PI * frequency * l_loop[1 - state]));
    endfunction

    function automatic complex_t idle_arm(input int state, input real frequency);
        return cadd(series_rlc(r_off[state], l_off[state], c_off[state], frequency), cx(0, 2 * PI * frequency * l_loop[state]));
    endfunction

    function automatic abcd_t line(input real frequency);
        real w;
        w = 2 * PI * frequency;
        return cascade(cascade(shunt(cx(0, w * C_LINE)), series(cx(R_LINE, w * L_LINE))), shunt(cx(0, w * C_THROW)));
    endfunction

    // s-parameters from ant (port 1) to tx (port 2) and rx (port 3), all ports at Z0
    function automatic sparam_t network(input int state, input int code, input real frequency);
        complex_t s11, s21, s31, load_tx, load_rx, into_tx, into_rx, into_ant, ant;
        abcd_t section;
        section = line(frequency);
        if (state == 0) begin
            load_tx = parallel(idle_arm(state, frequency), cx(Z0, 0));
            load_rx = parallel(biased_arm(state, code, frequency), cx(Z0, 0));
        end else begin
            load_tx = parallel(biased_arm(state, code, frequency), cx(Z0, 0));
            load_rx = parallel(idle_arm(state, frequency), cx(Z0, 0));
        end
        into_tx = input_impedance(section, load_tx);
        into_rx = input_impedance(section, load_rx);
        into_ant = parallel(into_tx, into_rx);
        s11 = cdiv(csub(into_ant, cx(Z0, 0)), cadd(into_ant, cx(Z0, 0)));
        // port voltage twice over the source's open-circuit voltage
        ant = cdiv(cx(2 * Z0, 0), cadd(into_ant, cx(Z0, 0)));
        ant = cdiv(cmul(ant, into_ant), cx(Z0, 0));
        s21 = cmul(ant, voltage_ratio(section, load_tx));
        s31 = cmul(ant, voltage_ratio(section, load_rx));
        return {s11, s21, s31};
    endfunction

    function automatic real insertion_loss(input int state, input int code);
        complex_t s11, s21, s31;
        {s11, s21, s31} = network(state, code, F0);
        return -db(cabs(state == 0 ? s21 : s31));
    endfunction

    function automatic real isolation(input int state, input int code);
        complex_t s11, s21, s31;
        {s11, s21, s31} = network(state, code, F0);
        return -db(cabs(state == 0 ? s31 : s21));
    endfunction

    function automatic real return_loss(input int state, input int code);
        complex_t s11, s21, s31;
        real worst, frequency;
        int point;
        worst = 1e9;
        for (point = 0; point < BAND_POINTS; point++) begin
            frequency = BAND_LOW + point * (BAND_HIGH - BAND_LOW) / (BAND_POINTS - 1);
            {s11, s21, s31} = network(state, code, frequency);
            if (-db(cabs(s11)) < worst)
                worst = -db(cabs(s11));
        end
        return worst;
    endfunction

    // the newly biased feed charges through the array, whose drive scales with the base current;
    // the newly idle feed is pulled below FEED_LOW
    function automatic real settling(input int state, input int code);
        real rise, fall;
        rise = delay_on[state] + tau_on[state] * ib[slot(state, 15)] / ib[slot(state, drive(code))] * $ln(1.0 / SETTLED);
        fall = delay_off[state] + tau_off[state] * $ln(v_feed[1 - state] / FEED_LOW);
        return rise > fall ? rise : fall;
    endfunction

    // available input power at which the idle arm's peak Vce reaches a breakdown voltage: the collector
    // swings about the block's charge between -v_clamp and 2 A - v_clamp, A = swing_ratio x core pin swing
    function automatic real breakdown_power(input int state, input real breakdown);
        complex_t s11, s21, s31, arm, core_pin;
        real collector, pin, throw_swing, source;
        {s11, s21, s31} = network(state, 15, F0);
        arm = idle_arm(state, F0);
        core_pin = csub(arm, cx(0, 2 * PI * F0 * l_loop[state]));
        collector = (breakdown + v_clamp[state]) / 2;
        pin = collector / swing_ratio[state];
        throw_swing = pin * cabs(arm) / cabs(core_pin);
        source = 2 * throw_swing / cabs(state == 0 ? s21 : s31);
        return 10 * $log10(source * source / (8 * Z0) / 1e-3);
    endfunction

    // parameters: lines of name, state, code and value
    task automatic load(input string path);
        int fd, state, code, count;
        string name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model: cannot open %s", path);
        count = 0;
        while ($fscanf(fd, "%s %d %d %f", name, state, code, value) == 4) begin
            count++;
            // Icarus compares strings in if, not in case
            if (name == "ib") ib[slot(state, code)] = value;
            else if (name == "r_on") r_on[slot(state, code)] = value;
            else if (name == "l_on") l_on[state] = value;
            else if (name == "c_on") c_on[state] = value;
            else if (name == "r_off") r_off[state] = value;
            else if (name == "l_off") l_off[state] = value;
            else if (name == "c_off") c_off[state] = value;
            else if (name == "l_loop") l_loop[state] = value;
            else if (name == "delay_on") delay_on[state] = value;
            else if (name == "tau_on") tau_on[state] = value;
            else if (name == "delay_off") delay_off[state] = value;
            else if (name == "tau_off") tau_off[state] = value;
            else if (name == "v_feed") v_feed[state] = value;
            else if (name == "v_clamp") v_clamp[state] = value;
            else if (name == "swing_ratio") swing_ratio[state] = value;
            else $fatal(1, "model: unknown parameter %s", name);
        end
        if (!$feof(fd))
            $fatal(1, "model: unreadable line after %0d parameters in %s", count, path);
        $fclose(fd);
        // 15 codes and 14 single figures in each state
        if (count != 2 * (2 * 15 + 13))
            $fatal(1, "model: %0d parameters in %s, expected %0d", count, path, 2 * (2 * 15 + 13));
    endtask

    initial begin
        string path;
        int state, code;
        real worst_il, worst_iso, worst_rl, worst_settle, worst_min, worst_target;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE");
        load(path);

        for (code = 0; code <= 15; code++) begin
            worst_il = -1e9;
            worst_iso = 1e9;
            worst_settle = 0;
            for (state = 0; state <= 1; state++) begin
                $display("il_sel%0d_code%0d_db = %.6g", state, code, insertion_loss(state, code));
                $display("iso_sel%0d_code%0d_db = %.6g", state, code, isolation(state, code));
                $display("settle_sel%0d_code%0d_ns = %.6g", state, code, settling(state, code) * 1e9);
                if (insertion_loss(state, code) > worst_il) worst_il = insertion_loss(state, code);
                if (isolation(state, code) < worst_iso) worst_iso = isolation(state, code);
                if (settling(state, code) > worst_settle) worst_settle = settling(state, code);
            end
            $display("il_code%0d_db = %.6g", code, worst_il);
            $display("iso_code%0d_db = %.6g", code, worst_iso);
            $display("settle_code%0d_ns = %.6g", code, worst_settle * 1e9);
        end

        worst_rl = 1e9;
        worst_min = 1e9;
        worst_target = 1e9;
        for (state = 0; state <= 1; state++) begin
            $display("il_sel%0d_db = %.6g", state, insertion_loss(state, 15));
            if (return_loss(state, 15) < worst_rl) worst_rl = return_loss(state, 15);
            if (breakdown_power(state, BVCEO_MIN) < worst_min) worst_min = breakdown_power(state, BVCEO_MIN);
            if (breakdown_power(state, BVCEO_TARGET) < worst_target) worst_target = breakdown_power(state, BVCEO_TARGET);
        end
        $display("rl_db = %.6g", worst_rl);
        $display("pbv_min_dbm = %.6g", worst_min);
        $display("pbv_target_dbm = %.6g", worst_target);
        $finish;
    end

endmodule
