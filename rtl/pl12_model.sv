// pl12_model: first real-number model of the 12-bit analog core

`timescale 1ns / 1ps

module pl12_model (
    input  logic        smp,      // sampler on (track); its fall is the sampling instant
    input  logic        bst,      // boost: no effect in the model
    input  logic        cal,      // top plates on vmid; its fall holds them against the word on the DAC
    input  logic        strobe,   // the comparator's clock
    input  logic        quiet,    // the comparator's quiet setting
    input  logic [3:0]  b,        // array bits
    input  logic        r,        // the redundant half unit
    input  logic [32:0] sm,       // main-string switches
    input  logic [32:0] sl,       // sub-string switches
    input  logic [4:0]  trim,     // comparator trim code
    input  logic        half,     // calibration half step
    output logic        cmp,      // decision: 1 when topp - topn is above the trip point
    output logic        rdy,      // decision made; low while the comparator is reset
    input  real         vinp,
    input  real         vinn
);
    // The paced-ladder architecture, section The 12-bit version (pl12). A side's array: units c_k
    // (k = r, 0, 1, 2, 3; nominal 0.5, 1, 2, 4, 8 Cu), Cx = cx on the string, Cp to ground; the two
    // sides mirror each other, so the differential top-plate voltage with the plates released at a
    // word A (the sampling state at smp's fall, the word at cal's fall) is
    //   vtop = vh - 2 VREF / C_tot [ sum_k c_k (b_k - A_k) + cx (x - x_A) / 1024 ] + drift (t - t_rel)
    // with vh the held input (0 after cal), x the string's output in steps (code c settles as
    // x = c + (x_prev - c) exp(-t / tau_s)), C_tot = sum_k c_k + cx + cp.
    // The comparator at strobe's rise: cmp = (vtop - v_trip + n > 0), v_trip = vos[q] + kt[q] (trim - 16
    // - half / 2), q the setting (0 normal, 1 quiet), n Gaussian of sigma sn[q]; cmp after tdec[q],
    // rdy 0.2 ns later, rdy low t_rst after the strobe falls.
    //
    // Parameter file (+par=PATH), lines `key index value`: vref 0, c 0..4 (r, b0, b1, b2, b3, in Cu),
    // cx 0, cp 0, vos 0..1, kt 0..1, sn 0..1, tdec 0..1 (ns), tau_s 0 (ns), drift 0 (V/us).
    // Plusargs that a bench case sets on top: +cerr3= +cerr2= +cerr1= +cerr0= +cerrr= (relative error
    // of a unit group), +vos0= +vos1= (V), +sn0= +sn1= (V), +drift= (V/us), +seed=N, +t_rst=NS.
    localparam real T_RDY = 0.2;
    real vref, cx, cp, tau_s, drift, ctot;
    real c [0:4];
    real vos [0:1];
    real kt [0:1];
    real sn [0:1];
    real tdec [0:1];
    integer seed = 1;
    real t_rst = 0.1;
    bit loaded = 0;
    bit [15:0] got;
    real x_prev;             // the string's output at the last change of its code, in steps
    int  code_now;
    real t_code = 0.0;

    function automatic int key_base(input string k);
        if (k == "vref")  return 0;
        if (k == "c")     return 1;
        if (k == "cx")    return 6;
        if (k == "cp")    return 7;
        if (k == "vos")   return 8;
        if (k == "kt")    return 10;
        if (k == "sn")    return 12;
        if (k == "tdec")  return 14;
        if (k == "tau_s") return -2;
        if (k == "drift") return -3;
        return -1;
    endfunction

    initial begin : load
        string path, line, key, rest;
        int fd, n, idx, kb, lineno;
        real val, e;
        bit got_tau, got_drift;
        got = '0; got_tau = 0; got_drift = 0;
        if (!$value$plusargs("par=%s", path)) $fatal(1, "pl12_model: no parameter file (+par=PATH)");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("t_rst=%f", t_rst)) t_rst = 0.1;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "pl12_model: cannot read %s", path);
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            lineno++;
            key = ""; rest = "";
            n = $sscanf(line, "%s %d %f %s", key, idx, val, rest);
            if (n <= 0 || key.len() == 0 || key.substr(0, 0) == "#") continue;
            if (!(n == 3 || (n == 4 && rest.substr(0, 0) == "#")))
                $fatal(1, "pl12_model: %s line %0d not `key index value`: %s", path, lineno, line);
            kb = key_base(key);
            if (kb == -1) $fatal(1, "pl12_model: %s line %0d: unknown key %s", path, lineno, key);
            if (kb == -2) begin tau_s = val; got_tau = 1; continue; end
            if (kb == -3) begin drift = val; got_drift = 1; continue; end
            if (idx < 0 || (key == "c" && idx > 4) || ((key == "vos" || key == "kt" || key == "sn" || key == "tdec") && idx > 1) ||
                ((key == "vref" || key == "cx" || key == "cp") && idx != 0))
                $fatal(1, "pl12_model: %s line %0d: %s index %0d out of range", path, lineno, key, idx);
            if (got[kb + idx]) $fatal(1, "pl12_model: %s line %0d: %s %0d given twice", path, lineno, key, idx);
            got[kb + idx] = 1;
            if (key == "vref")      vref = val;
            else if (key == "c")    c[idx] = val;
            else if (key == "cx")   cx = val;
            else if (key == "cp")   cp = val;
            else if (key == "vos")  vos[idx] = val;
            else if (key == "kt")   kt[idx] = val;
            else if (key == "sn")   sn[idx] = val;
            else                    tdec[idx] = val;
        end
        $fclose(fd);
        if (got != 16'hffff || !got_tau || !got_drift)
            $fatal(1, "pl12_model: %s lacks entries (%b, tau_s %0d, drift %0d)", path, got, got_tau, got_drift);
        if ($value$plusargs("cerr3=%f", e)) c[4] *= 1.0 + e;
        if ($value$plusargs("cerr2=%f", e)) c[3] *= 1.0 + e;
        if ($value$plusargs("cerr1=%f", e)) c[2] *= 1.0 + e;
        if ($value$plusargs("cerr0=%f", e)) c[1] *= 1.0 + e;
        if ($value$plusargs("cerrr=%f", e)) c[0] *= 1.0 + e;
        if ($value$plusargs("vos0=%f", e)) vos[0] = e;
        if ($value$plusargs("vos1=%f", e)) vos[1] = e;
        if ($value$plusargs("sn0=%f", e)) sn[0] = e;
        if ($value$plusargs("sn1=%f", e)) sn[1] = e;
        if ($value$plusargs("drift=%f", e)) drift = e;
        ctot = c[0] + c[1] + c[2] + c[3] + c[4] + cx + cp;
        x_prev = decode(sm, sl);
        if (x_prev < 0.0) x_prev = 256.0;
        code_now = int'(x_prev);
        loaded = 1;
    end

    // the array's own figures for a bench: the weight of a unit group in LSB12 on the string's grid,
    // 256 c_k / cx, and the converter's LSB12 at the input, 2 VREF cx / (256 C_tot)
    function automatic real weight_lsb12(input int k);
        return 256.0 * c[k] / cx;
    endfunction
    function automatic real lsb12_v();
        return 2.0 * vref * cx / (256.0 * ctot);
    endfunction

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // ---------------------------------------------------------------- string
    // code 32 m + j closes sm[m], sm[m+1] and sl[j] (m even) or sl[32-j] (m odd); -1 if none valid
    function automatic real decode(input logic [32:0] m, input logic [32:0] l);
        int mi, li;
        mi = -1; li = -1;
        if ($countones(m) != 2 || $countones(l) != 1) return -1.0;
        for (int i = 0; i < 32; i++) if (m[i] && m[i + 1]) mi = i;
        for (int i = 0; i < 33; i++) if (l[i]) li = i;
        if (mi < 0) return -1.0;
        if (mi % 2 == 0) return (li <= 31) ? real'(32 * mi + li) : -1.0;
        return (li >= 1) ? real'(32 * mi + 32 - li) : -1.0;
    endfunction

    function automatic real x_now();
        if (tau_s <= 0.0) return real'(code_now);
        return real'(code_now) + (x_prev - real'(code_now)) * $exp(-($realtime - t_code) / tau_s);
    endfunction
    always @(sm or sl) if (loaded) begin
        real cn;
        cn = decode(sm, sl);
        if (cn >= 0.0 && int'(cn) != code_now) begin
            x_prev = x_now();
            code_now = int'(cn);
            t_code = $realtime;
        end
    end

    // ---------------------------------------------------------------- array and sampler
    function automatic real qdac();      // sum_k c_k b_k + cx x / 1024, in Cu
        return c[0] * real'(r) + c[1] * real'(b[0]) + c[2] * real'(b[1]) + c[3] * real'(b[2]) +
               c[4] * real'(b[3]) + cx * x_now() / 1024.0;
    endfunction
    real vh = 0.0, q_rel = 0.0, t_rel = 0.0;
    always @(negedge smp) if (loaded && !cal) begin
        vh = vinp - vinn;
        q_rel = qdac();
        t_rel = $realtime;
    end
    always @(negedge cal) if (loaded && !smp) begin
        vh = 0.0;
        q_rel = qdac();
        t_rel = $realtime;
    end
    function automatic real vtop();
        if (smp) return vinp - vinn;
        if (cal) return 0.0;
        return vh - 2.0 * vref / ctot * (qdac() - q_rel) + drift * ($realtime - t_rel) * 1.0e-3;
    endfunction

    // ---------------------------------------------------------------- comparator
    function automatic real v_trip();
        int q;
        q = quiet ? 1 : 0;
        return vos[q] + kt[q] * (real'(trim) - 16.0 - (half ? 0.5 : 0.0));
    endfunction

    initial begin
        cmp = 1'b0;
        rdy = 1'b0;
    end
    int gen = 0;
    always @(posedge strobe) if (loaded) begin
        real v;
        int q;
        logic dv;
        gen++;
        q = quiet ? 1 : 0;
        v = vtop() - v_trip();
        if (sn[q] > 0.0) v += sn[q] * gauss();
        dv = (v > 0.0);
        fork
            decide(gen, dv, tdec[q]);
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
