// pl12_gate: pl12_ctrl's synthesised netlist replayed on power12's recorded inputs, its activity dumped

`timescale 1ns / 1fs

module pl12_gate;
    // The post script of power12 (benches/pl12/power12_post.py) compiles this top with a copy of the
    // controller's synthesised netlist (its registers' outputs given a 1 fs delay, so that no register
    // sees a value launched by the same clock edge) and the kit's sg13g2_stdcell models. It reads the
    // record that benches/cosim/pl12_load_wrap.sv wrote in the co-simulation (+io=, lines "i T BITS",
    // "o T BITS", "on T", "off T", times in ps), drives the controller's 27 inputs at their recorded times,
    // and checks the netlist's 114 outputs against the RTL's in every interval between two records, from
    // the first record in which the RTL's outputs are all known, and dout at each rise of drdy. It dumps
    // the netlist's nets and its cells' pins (+vcd=) by the wrapper's rule: from the start of frame 0 to
    // the start of frame 8, frames counted by its own smp's rise with cal_done high. It prints its counts
    // and those instants beside the RTL's as "name = number" lines, and "pl12_gate: done" at its end; the
    // post script judges them.

    logic        clk = 1'bz, rst_n = 1'bz, cmp = 1'bz, rdy = 1'bz, cal_load = 1'bz, cwr = 1'bz;
    logic [2:0]  caddr = 'z;
    logic [17:0] cdin = 'z;
    logic        smp, bst, cal, strobe, quiet, r, half, drdy, cal_done;
    logic [3:0]  b;
    logic [32:0] sm, sl;
    logic [4:0]  trim;
    logic [11:0] dout;
    logic [17:0] cdout;

    pl12_ctrl dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .rdy(rdy), .cal_load(cal_load), .cwr(cwr),
                   .caddr(caddr), .cdin(cdin), .cdout(cdout), .smp(smp), .bst(bst), .cal(cal),
                   .strobe(strobe), .quiet(quiet), .b(b), .r(r), .sm(sm), .sl(sl), .trim(trim),
                   .half(half), .dout(dout), .drdy(drdy), .cal_done(cal_done));

    // the record's order (pl12_load_wrap.sv)
    wire [113:0] outs = {cdout, smp, bst, cal, strobe, quiet, b, r, sm, sl, trim, half, dout, drdy, cal_done};
    localparam int DRDY = 1;            // bit of drdy in outs
    localparam int DOUT_LO = 2;         // dout is outs[13:2]

    // ---------------------------------------------------------------- frames and the dump (the wrapper's rule)
    string      vcd_path;
    longint     on_ps = -1, off_ps = -1;    // this run's dump instants, in ps
    int         frames = 0;
    // smp and cal_done leave their registers at the same instant; cal_done is read 0.1 ps after smp's
    // rise, once both have settled (records are 1 ps apart at least, the registers' delay is 1 fs)
    always @(posedge smp) begin
        #0.0001;
        if (cal_done === 1'b1) begin
            if (frames == 0) begin
                $dumpfile(vcd_path);
                $dumpvars(0, dut);
                on_ps = now_ps();
            end
            if (frames == 8) begin
                $dumpflush;
                $dumpoff;
                off_ps = now_ps();
            end
            frames = frames + 1;
        end
    end

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);     // rounded: the dump starts 0.1 ps after the record's instant
    endfunction

    // ---------------------------------------------------------------- replay and comparison
    string       io_path, line, kind;
    integer      fd, n;
    longint      t, t_prev = 0, rtl_on = -1, rtl_off = -1, first_check = -1;
    logic [113:0] bits, exp_outs;
    bit          checking = 0, code_due = 0;
    int          checks = 0, mismatches = 0, codes = 0, code_fails = 0, lines = 0;

    // compare the netlist's outputs, settled since the last record, with the RTL's
    task automatic compare(input longint at_ps);
        if (!checking) return;
        checks++;
        if (outs !== exp_outs) begin
            mismatches++;
            if (mismatches <= 10)
                $display("pl12_gate: mismatch before %0d ps: netlist %b, RTL %b", at_ps, outs, exp_outs);
        end
        if (code_due) begin
            if (outs[DOUT_LO +: 12] === exp_outs[DOUT_LO +: 12]) codes++;
            else code_fails++;
            code_due = 0;
        end
    endtask

    initial begin
        if (!$value$plusargs("io=%s", io_path) || !$value$plusargs("vcd=%s", vcd_path)) begin
            $display("pl12_gate: give +io= and +vcd=");
            $finish;
        end
        fd = $fopen(io_path, "r");
        if (fd == 0) begin
            $display("pl12_gate: cannot read %s", io_path);
            $finish;
        end
        exp_outs = 'x;
        while ($fgets(line, fd) != 0) begin
            lines++;
            n = $sscanf(line, "%s %d %b", kind, t, bits);
            if (!((kind == "i" || kind == "o") && n == 3) && !((kind == "on" || kind == "off") && n >= 2)) begin
                $display("pl12_gate: unreadable record line %0d: %s", lines, line);
                $finish;
            end
            if (t < t_prev) begin
                $display("pl12_gate: record line %0d goes back in time", lines);
                $finish;
            end
            if (t > t_prev) begin
                #((t - $realtime * 1000.0) / 1000.0);
                compare(t);
                t_prev = t;
            end
            if (kind == "i") begin
                {clk, rst_n, cmp, rdy, cal_load, cwr, caddr, cdin} = bits[26:0];
            end else if (kind == "o") begin
                if (bits[DRDY] === 1'b1 && exp_outs[DRDY] !== 1'b1 && checking) code_due = 1;
                exp_outs = bits;
                if (!checking && !$isunknown(exp_outs)) begin
                    checking = 1;
                    first_check = t;
                end
            end else if (kind == "on") begin
                rtl_on = t;
            end else begin
                rtl_off = t;
            end
        end
        $fclose(fd);
        if (rtl_off < 0) begin
            $display("pl12_gate: the record has no end of the dump");
            $finish;
        end
        $display("record_lines = %0d", lines);
        $display("first_check_ps = %0d", first_check);
        $display("gate_checks = %0d", checks);
        $display("gate_mismatches = %0d", mismatches);
        $display("gate_codes = %0d", codes);
        $display("gate_code_fails = %0d", code_fails);
        $display("gate_frames = %0d", frames);
        $display("rtl_on_ps = %0d", rtl_on);
        $display("rtl_off_ps = %0d", rtl_off);
        $display("gate_on_ps = %0d", on_ps);
        $display("gate_off_ps = %0d", off_ps);
        $display("pl12_gate: done");
        $finish;
    end
endmodule
