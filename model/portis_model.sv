// complex numbers as two packed doubles, since Icarus has no unpacked structs
typedef logic [127:0] complex_t;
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

function automatic real db(input real magnitude);
    return 20.0 * $log10(magnitude);
endfunction

module portis_model;

    localparam real PI = 3.141592653589793;
    localparam real Z0 = 50.0;
    localparam real F0 = 50e9;

    // npn13G2 breakdown from the kit's process specification
    localparam real BVCEO_MIN = 1.4;
    localparam real BVCEO_TARGET = 1.6;

    localparam real BAND_LOW = 42e9;
    localparam real BAND_HIGH = 58e9;
    localparam int BAND_POINTS = 17;
    localparam real FEED_LOW = 0.3;
    localparam real SETTLED = 0.1;
    localparam int LINE_POINTS = 64;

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
    // feeds after a sel edge into the state, at each code
    real delay_on [0:31];
    real tau_on [0:31];
    real delay_off [0:31];
    real tau_off [0:31];
    real v_feed [0:31];
    // idle arm under a large tone: collector clamp and collector over port swing
    real v_clamp [0:1];
    real swing_ratio [0:1];
    // lines network: port admittance matrix at each frequency, ports ant, tx, rx
    real line_frequency [0:LINE_POINTS-1];
    complex_t line_y [0:9*LINE_POINTS-1];
    bit line_given [0:9*LINE_POINTS-1];
    int line_points;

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

    function automatic int line_point(input real frequency);
        int point;
        for (point = 0; point < line_points; point++)
            if ($abs(line_frequency[point] - frequency) <= 1e-6 * frequency)
                return point;
        return -1;
    endfunction

    // one element of I + Z0 Y, where Y is the lines' matrix with the arm admittances added at tx and rx
    function automatic complex_t terminated(input int point, input int row, input int column,
                                            input complex_t arm_tx, input complex_t arm_rx);
        complex_t element;
        element = cmul(cx(Z0, 0), line_y[9 * point + 3 * row + column]);
        if (row == column)
            element = cadd(element, cx(1, 0));
        if (row == column && row == 1)
            element = cadd(element, cdiv(cx(Z0, 0), arm_tx));
        if (row == column && row == 2)
            element = cadd(element, cdiv(cx(Z0, 0), arm_rx));
        return element;
    endfunction

    // s-parameters from ant (port 1) to tx (port 2) and rx (port 3), all ports at Z0
    function automatic sparam_t network(input int state, input int code, input real frequency);
        complex_t arm_tx, arm_rx, m00, m01, m02, m10, m11, m12, m20, m21, m22, c0, c1, c2, det, two;
        int point;
        point = line_point(frequency);
        if (state == 0) begin
            arm_tx = idle_arm(state, frequency);
            arm_rx = biased_arm(state, code, frequency);
        end else begin
            arm_tx = biased_arm(state, code, frequency);
            arm_rx = idle_arm(state, frequency);
        end
        m00 = terminated(point, 0, 0, arm_tx, arm_rx);
        m01 = terminated(point, 0, 1, arm_tx, arm_rx);
        m02 = terminated(point, 0, 2, arm_tx, arm_rx);
        m10 = terminated(point, 1, 0, arm_tx, arm_rx);
        m11 = terminated(point, 1, 1, arm_tx, arm_rx);
        m12 = terminated(point, 1, 2, arm_tx, arm_rx);
        m20 = terminated(point, 2, 0, arm_tx, arm_rx);
        m21 = terminated(point, 2, 1, arm_tx, arm_rx);
        m22 = terminated(point, 2, 2, arm_tx, arm_rx);

        // with 2 V behind Z0 at ant, (I + Z0 Y) v = (2, 0, 0), solved by cofactors of the first row
        c0 = csub(cmul(m11, m22), cmul(m12, m21));
        c1 = csub(cmul(m12, m20), cmul(m10, m22));
        c2 = csub(cmul(m10, m21), cmul(m11, m20));
        det = cadd(cadd(cmul(m00, c0), cmul(m01, c1)), cmul(m02, c2));
        two = cx(2, 0);
        return {csub(cdiv(cmul(two, c0), det), cx(1, 0)), cdiv(cmul(two, c1), det), cdiv(cmul(two, c2), det)};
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

    function automatic real band_frequency(input int point);
        return BAND_LOW + point * (BAND_HIGH - BAND_LOW) / (BAND_POINTS - 1);
    endfunction

    function automatic real return_loss(input int state, input int code);
        complex_t s11, s21, s31;
        real worst;
        int point;
        worst = 1e9;
        for (point = 0; point < BAND_POINTS; point++) begin
            {s11, s21, s31} = network(state, code, band_frequency(point));
            if (-db(cabs(s11)) < worst)
                worst = -db(cabs(s11));
        end
        return worst;
    endfunction

    // the newly biased feed reaches 90% of its swing and the newly idle feed, which falls from the
    // level that the other state held at this code, drops below FEED_LOW
    function automatic real settling(input int state, input int code);
        real rise, fall;
        int on, off;
        on = slot(state, drive(code));
        off = slot(1 - state, drive(code));
        rise = delay_on[on] + tau_on[on] * $ln(1.0 / SETTLED);
        fall = delay_off[on] + tau_off[on] * $ln(v_feed[off] / FEED_LOW);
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
            else if (name == "delay_on") delay_on[slot(state, code)] = value;
            else if (name == "tau_on") tau_on[slot(state, code)] = value;
            else if (name == "delay_off") delay_off[slot(state, code)] = value;
            else if (name == "tau_off") tau_off[slot(state, code)] = value;
            else if (name == "v_feed") v_feed[slot(state, code)] = value;
            else if (name == "v_clamp") v_clamp[state] = value;
            else if (name == "swing_ratio") swing_ratio[state] = value;
            else $fatal(1, "model: unknown parameter %s", name);
        end
        if (!$feof(fd))
            $fatal(1, "model: unreadable line after %0d parameters in %s", count, path);
        $fclose(fd);
        // 7 figures at each of 15 codes and 8 single figures in each state
        if (count != 2 * (7 * 15 + 8))
            $fatal(1, "model: %0d parameters in %s, expected %0d", count, path, 2 * (7 * 15 + 8));
    endtask

    // lines network: lines of frequency, row, column (1 to 3) and the admittance's real and imaginary part
    task automatic load_lines(input string path);
        int fd, row, column, count, point;
        real frequency, real_part, imaginary_part;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model: cannot open %s", path);
        count = 0;
        line_points = 0;
        while ($fscanf(fd, "%f %d %d %f %f", frequency, row, column, real_part, imaginary_part) == 5) begin
            count++;
            if (row < 1 || row > 3 || column < 1 || column > 3)
                $fatal(1, "model: element %0d,%0d of the lines in %s", row, column, path);
            point = line_point(frequency);
            if (point < 0) begin
                if (line_points == LINE_POINTS)
                    $fatal(1, "model: more than %0d frequencies in %s", LINE_POINTS, path);
                point = line_points;
                line_frequency[point] = frequency;
                line_points++;
            end
            if (line_given[9 * point + 3 * (row - 1) + column - 1])
                $fatal(1, "model: element %0d,%0d at %g Hz twice in %s", row, column, frequency, path);
            line_given[9 * point + 3 * (row - 1) + column - 1] = 1;
            line_y[9 * point + 3 * (row - 1) + column - 1] = cx(real_part, imaginary_part);
        end
        if (!$feof(fd))
            $fatal(1, "model: unreadable line after %0d elements in %s", count, path);
        $fclose(fd);
        if (count != 9 * line_points)
            $fatal(1, "model: %0d elements at %0d frequencies in %s, expected 9 at each", count, line_points, path);
        if (line_point(F0) < 0)
            $fatal(1, "model: no %g Hz in %s", F0, path);
        for (point = 0; point < BAND_POINTS; point++)
            if (line_point(band_frequency(point)) < 0)
                $fatal(1, "model: no %g Hz in %s", band_frequency(point), path);
    endtask

    initial begin
        string path;
        int state, code;
        real worst_il, worst_iso, worst_rl, worst_settle, worst_min, worst_target;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE");
        load(path);
        if (!$value$plusargs("lines=%s", path))
            $fatal(1, "model: no +lines=FILE");
        load_lines(path);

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
            $display("rl_sel%0d_db = %.6g", state, return_loss(state, 15));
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
