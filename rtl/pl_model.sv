// pl_model: real-number model of the analog core (sampler, array, strings, comparator)

`timescale 1ns / 1ps

module pl_model (
    input  logic       smp,       // sampler on (track); its fall is the sampling instant
    input  logic       bst,       // boost: no effect in the model
    input  logic       cal,       // top plates on vmid: topp - topn = 0
    input  logic       strobe,    // the comparator's clock
    input  logic [3:0] b,         // array bits 9..6
    input  logic [8:0] sm,        // main-string switches
    input  logic [8:0] sl,        // sub-string switches
    input  logic [4:0] trim,      // comparator trim code
    input  logic       half,      // calibration half step
    output logic       cmp,       // decision: 1 when topp - topn is above the trip point
    output logic       rdy,       // decision made; low while the comparator is reset
    input  real        vinp,
    input  real        vinn
);
    localparam real KB      = 1.380649e-23;  // Boltzmann constant, J/K
    localparam real T_CONV  = 360.0;         // the droop's reference time, ns
    localparam real T_LIN   = 1.0;           // input updates this recent (ns) define the slope
    localparam real T_RDY   = 0.2;           // cmp to rdy, ns
    localparam real T_RST   = 0.1;           // strobe fall to rdy fall (comparator reset), ns
    localparam logic [4:0] TRIM16 = 5'b10000;

    // ---------------------------------------------------------------- parameters
    localparam int  N_QT    = 19;            // the top-plate charge table: v = V_QT0 + DV_QT i
    localparam real V_QT0   = 0.05;          // V
    localparam real DV_QT   = 0.05;          // V
    real vref_a, cx_p, cx_n, cs_f, temp_k, a1, tau0, tau2, droop, tau_s, vt16, kh, kd, kcm, kw0, kw, sn, tdec;
    real cb_p [0:3];
    real cb_n [0:3];
    real qt_p [0:N_QT-1];
    real qt_n [0:N_QT-1];
    real kt [0:4];
    real tap_p [0:63];
    real tap_n [0:63];
    bit  loaded = 0;
    integer seed = 1;           // the Gaussian draws' seed (+seed=N)
    real t_rst = T_RST;         // the comparator's reset delay (+t_rst=NS; 0: rdy falls with strobe)

    // string state
    int  str_code = 0;               // the code now selected
    real xs_p, xs_n, t_str = 0.0;    // the outputs at the last change, and its time (ns)

    // required entries: one bit each, set when read
    bit [17:0] got_s;     // the 18 scalars in the order of scalar_key()
    bit [3:0]  got_cp, got_cn;
    bit [N_QT-1:0] got_qp, got_qn;
    bit [4:0]  got_kt;
    bit [63:0] got_tp, got_tn;

    function automatic int scalar_key(input string k);
        string names [0:17];
        names = '{"vref_a", "cx_p", "cx_n", "cs_f", "temp_k", "a1", "tau0", "tau2", "droop", "tau_s",
                  "vt16", "kh", "sn", "tdec", "kd", "kcm", "kw0", "kw"};
        for (int i = 0; i < 18; i++) if (k == names[i]) return i;
        return -1;
    endfunction

    task automatic set_scalar(input int i, input real v);
        case (i)
            0: vref_a = v;  1: cx_p = v;   2: cx_n = v;   3: cs_f = v;
            4: temp_k = v;  5: a1 = v;     6: tau0 = v;   7: tau2 = v;
            8: droop = v;   9: tau_s = v;  10: vt16 = v;  11: kh = v;
            12: sn = v;     13: tdec = v;  14: kd = v;    15: kcm = v;
            16: kw0 = v;    17: kw = v;
        endcase
    endtask

    initial begin : load
        string path, line, key, rest, what;
        int fd, n, idx, lineno, si;
        real val;
        bit dup;
        if (!$value$plusargs("par=%s", path)) $fatal(1, "pl_model: no parameter file (+par=PATH)");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("t_rst=%f", t_rst)) t_rst = T_RST;
        if (t_rst < 0.0) $fatal(1, "pl_model: +t_rst=%f, a delay of 0 or more needed", t_rst);
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "pl_model: cannot read %s", path);
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            lineno++;
            key = ""; rest = "";
            n = $sscanf(line, "%s %d %f %s", key, idx, val, rest);
            if (n <= 0 || key.len() == 0 || key.substr(0, 0) == "#") continue;   // blank or comment
            if (!(n == 3 || (n == 4 && rest.substr(0, 0) == "#")))
                $fatal(1, "pl_model: %s line %0d not `key index value`: %s", path, lineno, line);
            dup = 0;
            si = scalar_key(key);
            what = $sformatf("%s %0d", key, idx);
            if (si >= 0) begin
                if (idx != 0) $fatal(1, "pl_model: %s line %0d: %s takes index 0", path, lineno, key);
                dup = got_s[si]; got_s[si] = 1; set_scalar(si, val);
            end else if (key == "cb_p" || key == "cb_n") begin
                if (idx < 0 || idx > 3) $fatal(1, "pl_model: %s line %0d: cb index 0..3", path, lineno);
                if (key == "cb_p") begin dup = got_cp[idx]; got_cp[idx] = 1; cb_p[idx] = val; end
                else               begin dup = got_cn[idx]; got_cn[idx] = 1; cb_n[idx] = val; end
            end else if (key == "qt_p" || key == "qt_n") begin
                if (idx < 0 || idx >= N_QT)
                    $fatal(1, "pl_model: %s line %0d: qt index 0..%0d", path, lineno, N_QT - 1);
                if (key == "qt_p") begin dup = got_qp[idx]; got_qp[idx] = 1; qt_p[idx] = val; end
                else               begin dup = got_qn[idx]; got_qn[idx] = 1; qt_n[idx] = val; end
            end else if (key == "kt") begin
                if (idx < 0 || idx > 4) $fatal(1, "pl_model: %s line %0d: kt index 0..4", path, lineno);
                dup = got_kt[idx]; got_kt[idx] = 1; kt[idx] = val;
            end else if (key == "tap_p" || key == "tap_n") begin
                if (idx < 0 || idx > 63) $fatal(1, "pl_model: %s line %0d: tap index 0..63", path, lineno);
                if (key == "tap_p") begin dup = got_tp[idx]; got_tp[idx] = 1; tap_p[idx] = val; end
                else                begin dup = got_tn[idx]; got_tn[idx] = 1; tap_n[idx] = val; end
            end else
                $fatal(1, "pl_model: %s line %0d: unknown key %s", path, lineno, key);
            if (dup) $fatal(1, "pl_model: %s line %0d: %s given twice", path, lineno, what);
        end
        $fclose(fd);
        if (!(&got_s && &got_cp && &got_cn && &got_qp && &got_qn && &got_kt && &got_tp && &got_tn))
            $fatal(1, "pl_model: %s lacks entries (scalars %b, cb_p %b, cb_n %b, qt_p %h, qt_n %h, kt %b, tap_p %h, tap_n %h)",
                   path, got_s, got_cp, got_cn, got_qp, got_qn, got_kt, got_tp, got_tn);
        if (cs_f <= 0.0 || temp_k < 0.0 || tau_s < 0.0 || tdec < 0.0 || sn < 0.0)
            $fatal(1, "pl_model: %s: cs_f > 0, temp_k, tau_s, tdec, sn >= 0 needed", path);
        for (int i = 0; i + 1 < N_QT; i++)
            if (qt_p[i + 1] <= qt_p[i] || qt_n[i + 1] <= qt_n[i])
                $fatal(1, "pl_model: %s: qt_p and qt_n must rise with the voltage (index %0d)", path, i + 1);
        // the strings start settled on the code the controller shows now
        str_code = decode(sm, sl);
        if (str_code < 0) str_code = 0;
        xs_p = tap_p[str_code];
        xs_n = tap_n[str_code];
        t_str = $realtime;
        loaded = 1;
    end

    // one Gaussian draw of unit sigma (resolution 1e-6 sigma)
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // ---------------------------------------------------------------- the input
    real vd_now, t1 = -1.0e9, v1 = 0.0, t0 = -1.0e9, v0 = 0.0;   // last two updates (ns, V)
    always @(vinp or vinn) begin
        vd_now = vinp - vinn;
        if ($realtime == t1) v1 = vd_now;               // same time step: one update
        else begin
            t0 = t1; v0 = v1;
            t1 = $realtime; v1 = vd_now;
        end
    end

    // ---------------------------------------------------------------- sampler
    real vs0 = 0.0;          // held differential sample
    real vcm_smp = 0.5;      // the inputs' common mode at the sampling instant
    real t_smp = 0.0;        // the sampling instant, ns
    real vd_smp = 0.0, dvdt_smp = 0.0;   // the input and its slope (V/s) at the instant
    always @(negedge smp) if (loaded) begin
        real now;
        now = $realtime;
        if (now - t1 <= T_LIN && t1 - t0 <= T_LIN && t1 > t0) begin
            // the input as a straight line through its last two updates
            dvdt_smp = (v1 - v0) / ((t1 - t0) * 1.0e-9);
            vd_smp   = v1 + dvdt_smp * (now - t1) * 1.0e-9;
        end else begin
            dvdt_smp = 0.0;
            vd_smp   = vinp - vinn;
        end
        // vs = (1 + a1) vd - (tau0 + tau2 vd^2) dvd/dt + n_s, n_s of variance 2 k T / C_s
        vs0 = (1.0 + a1) * vd_smp - (tau0 + tau2 * vd_smp * vd_smp) * dvdt_smp;
        if (temp_k > 0.0) vs0 += $sqrt(2.0 * KB * temp_k / cs_f) * gauss();
        vcm_smp = 0.5 * (vinp + vinn);
        t_smp = now;
    end

    // the held difference: drifts by droop x vs0 over 360 ns; while tracking, the input itself
    function automatic real held();
        if (smp) return vinp - vinn;
        return vs0 * (1.0 + droop * ($realtime - t_smp) / T_CONV);
    endfunction

    // ---------------------------------------------------------------- strings
    // code 8m + j closes sm[m], sm[m+1] and sl[j] (m even) or sl[8-j] (m odd); -1 if no valid code
    function automatic int decode(input logic [8:0] m, input logic [8:0] l);
        int mi, li;
        mi = -1; li = -1;
        if ($countones(m) != 2 || $countones(l) != 1) return -1;
        for (int i = 0; i < 8; i++) if (m[i] && m[i + 1]) mi = i;
        for (int i = 0; i < 9; i++) if (l[i]) li = i;
        if (mi < 0) return -1;
        if (mi % 2 == 0) return (li <= 7) ? 8 * mi + li : -1;
        return (li >= 1) ? 8 * mi + 8 - li : -1;
    endfunction

    // x(c) = tap(c) + (x_prev - tap(c)) exp(-t / tau_s), t from the last change of the code
    function automatic real x_p();
        return settle(tap_p[str_code], xs_p);
    endfunction
    function automatic real x_n();
        return settle(tap_n[str_code], xs_n);
    endfunction
    function automatic real settle(input real tap, input real x0);
        real t;
        t = ($realtime - t_str) * 1.0e-9;
        if (tau_s <= 0.0) return tap;
        return tap + (x0 - tap) * $exp(-t / tau_s);
    endfunction

    // a new code: both strings start from where they are now; an invalid pattern (none is expected
    // from the controller) leaves the code as it was
    always @(sm or sl) if (loaded) begin
        int c;
        c = decode(sm, sl);
        if (c >= 0 && c != str_code) begin
            xs_p = x_p();
            xs_n = x_n();
            str_code = c;
            t_str = $realtime;
        end
    end

    // ---------------------------------------------------------------- array
    // A side's top plate keeps its charge from the sampling instant (s = 1000, string code 0):
    //   F_p(topp) = F_p(vcm + vs/2) - VREF' sum_k cb_p[k] (b_k - s_k) + cx_p (x_P - tap_p(0))
    //   F_n(topn) = F_n(vcm - vs/2) + VREF' sum_k cb_n[k] (b_k - s_k) + cx_n (x_N - tap_n(0))
    // F: the plate's charge against its voltage with every bottom plate held, piecewise linear through
    // qt at v_i = V_QT0 + DV_QT i, the end segments beyond the table. While tracking, the plates are on
    // the inputs; while cal holds them on vmid, topp - topn = 0.
    localparam logic [3:0] S_SMP = 4'b1000;

    function automatic real qt(input bit n, input int i);
        return n ? qt_n[i] : qt_p[i];
    endfunction

    // F(v): the segment that holds v
    function automatic real f_top(input bit n, input real v);
        int i;
        i = $rtoi($floor((v - V_QT0) / DV_QT));
        if (i < 0) i = 0;
        if (i > N_QT - 2) i = N_QT - 2;
        return qt(n, i) + (qt(n, i + 1) - qt(n, i)) * (v - (V_QT0 + DV_QT * i)) / DV_QT;
    endfunction

    // F^-1(q): F rises with v, so the segment is the last whose start lies at or below q
    function automatic real f_inv(input bit n, input real q);
        int i;
        i = 0;
        while (i < N_QT - 2 && q >= qt(n, i + 1)) i++;
        return V_QT0 + DV_QT * i + DV_QT * (q - qt(n, i)) / (qt(n, i + 1) - qt(n, i));
    endfunction

    // sum_k cb[k] (b_k - s_k): the bits' charge per volt of VREF' away from the sampling state
    function automatic real cb_moved(input bit n);
        real c;
        c = 0.0;
        for (int k = 0; k < 4; k++) c += (n ? cb_n[k] : cb_p[k]) * (real'(b[k]) - real'(S_SMP[k]));
        return c;
    endfunction

    function automatic real top_p();
        if (smp) return vinp;
        return f_inv(0, f_top(0, vcm_smp + 0.5 * held()) - vref_a * cb_moved(0) + cx_p * (x_p() - tap_p[0]));
    endfunction

    function automatic real top_n();
        if (smp) return vinn;
        return f_inv(1, f_top(1, vcm_smp - 0.5 * held()) + vref_a * cb_moved(1) + cx_n * (x_n() - tap_n[0]));
    endfunction

    function automatic real vtop();
        if (cal) return 0.0;
        return top_p() - top_n();
    endfunction

    // ---------------------------------------------------------------- comparator
    // The trip point at trim t, half h, after the previous decision d (the latch's state, cmp), at the
    // top plates' common mode vcm, and, with the plates floating (cal low), at the word W on the DAC:
    //   v_trip = vt16 + sum_j [t_j differs from code 16's] kt_j + h kh + d kd + kcm (vcm - VCM0)
    //            + [floating] (kw0 + kw (W - 512) / 512)
    // vt16 is the trip at code 16 with the latch holding 0 and the plates' common mode at VCM0, on
    // ideal sources; kw0 + kw u is what the comparator's own kick at the strobe adds on the array's
    // floating plates, the kick's charge coming back through the array from the bit drivers and the
    // references, differently on the two sides as the word moves (W = 64 b + the string's code).
    localparam real VCM0 = 0.5;              // V: the common mode at which vt16 and kt, kh are taken
    function automatic real v_trip(input logic [4:0] t, input logic h, input logic d, input real vcm,
                                   input bit floating, input int w);
        real v;
        v = vt16;
        for (int j = 0; j < 5; j++) if (t[j] != TRIM16[j]) v += kt[j];
        if (h) v += kh;
        if (d) v += kd;
        v += kcm * (vcm - VCM0);
        if (floating) v += kw0 + kw * (real'(w) - 512.0) / 512.0;
        return v;
    endfunction

    // the top plates' common mode: (topp + topn) / 2; while cal holds them, vmid (the P string's
    // middle, tap 32)
    function automatic real vcm_top();
        if (cal) return tap_p[32];
        return 0.5 * (top_p() + top_n());
    endfunction

    // the trip point at the controller's present trim and half, the latch's state, the plates and the
    // word on the DAC
    function automatic real vtrip_now();
        return v_trip(trim, half, cmp, vcm_top(), !cal, 64 * int'(b) + str_code);
    endfunction

    initial begin
        cmp = 1'b0;
        rdy = 1'b0;
    end

    // at strobe's rise: cmp = (topp - topn - v_trip(trim, half, cmp, vcm, W) + n_c > 0), with cmp the
    // previous decision that the latch still holds; set tdec later, rdy 0.2 ns after cmp;
    // a strobe that falls first cancels both (no decision); its fall resets rdy
    int gen = 0;     // counts strobe edges: a pending decision is void once it has moved
    logic dec_val;
    always @(posedge strobe) if (loaded) begin
        real v;
        gen++;
        v = vtop() - vtrip_now();
        if (sn > 0.0) v += sn * gauss();
        dec_val = (v > 0.0);
        fork
            decide(gen, dec_val, tdec * 1.0e9);
        join_none
    end
    always @(negedge strobe) begin
        gen++;
        if (t_rst > 0.0) #(t_rst);
        if (!strobe) rdy = 1'b0;
    end

    task automatic decide(input int g, input logic val, input real delay_ns);
        #(delay_ns);
        if (gen != g || !strobe) return;
        cmp = val;
        #(T_RDY);
        if (gen != g || !strobe) return;
        rdy = 1'b1;
    endtask

endmodule
