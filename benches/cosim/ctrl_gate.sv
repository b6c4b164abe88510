// ctrl_gate: the routed controller replayed on the power bench's recorded inputs, its activity dumped

`timescale 1ns / 1fs

module ctrl_gate;
    // The power bench's post script compiles this top with a copy of the routed netlist (6_final.v, its
    // registers' outputs given a 1 fs delay, so that no register sees a value launched by the same clock
    // edge through the zero-delay clock tree) and the kit's sg13g2_stdcell models. It reads the record
    // that benches/cosim/ctrl_vcd.sv wrote in the co-simulation (+io=, lines "i T CRMY", "o T BITS",
    // "on T", "off T", times in ps), drives clk, rst_n, cmp and rdy at their recorded times, and checks
    // the netlist's 44 outputs against the RTL's in every interval between two records, from the first
    // record in which the RTL's outputs are all known. It dumps the netlist's nets and its cells' pins
    // (+vcd=) by the rule of ctrl_vcd: from the start of frame 1 to the start of frame 9, frames counted
    // by its own smp's rise with cal_done high. It prints its counts and those instants beside the RTL's
    // as "name = number" lines, and "ctrl_gate: done" at its end; the post script judges them.

    logic       clk = 1'bz, rst_n = 1'bz, cmp = 1'bz, rdy = 1'bz;  // set by the record's first line, at
                                                                  // time zero
    logic       smp, bst, cal, strobe, half, drdy, cal_done;
    logic [3:0] b;
    logic [8:0] sm, sl;
    logic [4:0] trim;
    logic [9:0] dout;

    pl_ctrl dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .rdy(rdy), .smp(smp), .bst(bst), .cal(cal),
                 .strobe(strobe), .b(b), .sm(sm), .sl(sl), .trim(trim), .half(half), .dout(dout),
                 .drdy(drdy), .cal_done(cal_done));

    // the record's order of the outputs (ctrl_vcd.sv)
    wire [43:0] outs = {smp, bst, cal, strobe, b, sm, sl, trim, half, dout, drdy, cal_done};
    localparam int DRDY = 1;            // bit of drdy in outs
    localparam int DOUT_LO = 2;         // dout is outs[11:2]

    // ---------------------------------------------------------------- frames and the dump (ctrl_vcd's rule)
    string      vcd_path;
    longint     on_ps = -1, off_ps = -1;    // this run's dump instants, in ps
    int         frames = 0;
    event       dump_end;
    // smp and cal_done leave their registers at the same instant; cal_done is read 0.1 ps after smp's
    // rise, once both have settled (records are 1 ps apart at least, the registers' delay is 1 fs)
    always @(posedge smp) begin
        #0.0001;
        if (cal_done === 1'b1) begin
            if (frames == 1) begin
                $dumpfile(vcd_path);
                $dumpvars(0, dut);
                on_ps = now_ps();
            end
            if (frames == 9) begin
                $dumpflush;
                off_ps = now_ps();
                -> dump_end;
            end
            frames = frames + 1;
        end
    end

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);     // rounded: the dump starts 0.1 ps after the record's instant
    endfunction

    // ---------------------------------------------------------------- replay and comparison
    string      io_path, line, kind;
    integer     fd, n;
    longint     t, t_prev = 0, rtl_on = -1, rtl_off = -1, first_check = -1;
    logic [43:0] bits, exp_outs;
    logic [3:0] ins;
    bit         checking = 0, code_due = 0;
    int         checks = 0, mismatches = 0, codes = 0, code_fails = 0, lines = 0;

    // compare the netlist's outputs, settled since the last record, with the RTL's
    task automatic compare(input longint at_ps);
        if (!checking) return;
        checks++;
        if (outs !== exp_outs) begin
            mismatches++;
            if (mismatches <= 10)
                $display("ctrl_gate: mismatch before %0d ps: netlist %b, RTL %b", at_ps, outs, exp_outs);
        end
        if (code_due) begin
            if (outs[DOUT_LO +: 10] === exp_outs[DOUT_LO +: 10]) codes++;
            else code_fails++;
            code_due = 0;
        end
    endtask

    initial begin
        if (!$value$plusargs("io=%s", io_path) || !$value$plusargs("vcd=%s", vcd_path)) begin
            $display("ctrl_gate: give +io= and +vcd=");
            $finish;
        end
        fd = $fopen(io_path, "r");
        if (fd == 0) begin
            $display("ctrl_gate: cannot read %s", io_path);
            $finish;
        end
        exp_outs = 'x;
        while ($fgets(line, fd) != 0) begin
            lines++;
            n = $sscanf(line, "%s %d %b", kind, t, bits);
            if (!((kind == "i" || kind == "o") && n == 3) && !((kind == "on" || kind == "off") && n >= 2)) begin
                $display("ctrl_gate: unreadable record line %0d: %s", lines, line);
                $finish;
            end
            if (t < t_prev) begin
                $display("ctrl_gate: record line %0d goes back in time", lines);
                $finish;
            end
            if (t > t_prev) begin
                #((t - $realtime * 1000.0) / 1000.0);
                compare(t);
                t_prev = t;
            end
            if (kind == "i") begin
                ins = bits[3:0];
                {clk, rst_n, cmp, rdy} = ins;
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
            $display("ctrl_gate: the record has no end of the dump");
            $finish;
        end
        // the netlist's frame 9 starts 0.1 ps after the record's last instant: end there, so that the
        // dump's last time is its end (or 1 ps later, and the post script finds the instants apart)
        fork
            @(dump_end);
            #0.001;
        join_any
        $display("record_lines = %0d", lines);
        $display("first_check_ps = %0d", first_check);
        $display("gate_checks = %0d", checks);
        $display("gate_mismatches = %0d", mismatches);
        $display("gate_codes = %0d", codes);
        $display("gate_code_fails = %0d", code_fails);
        $display("rtl_on_ps = %0d", rtl_on);
        $display("rtl_off_ps = %0d", rtl_off);
        $display("gate_on_ps = %0d", on_ps);
        $display("gate_off_ps = %0d", off_ps);
        $display("ctrl_gate: done");
        $finish;
    end
endmodule
