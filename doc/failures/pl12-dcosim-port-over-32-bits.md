# d_cosim stops at the first clock edge: a controller port wider than 32 bits

**Seen:** the first run of power12 (pl12_core with pl12_ctrl in d_cosim, at tt) had not passed 0.6 us
after 20 minutes. Runs of the same deck cut at 10, 15 and 20.2 ns took 4 to 24 s; a run to 20.3 ns
did not end in 5 minutes. The clock's first rise crosses the bridge's threshold at 20.25 ns. A copy of
dc12 cut at 20.8 ns (its wrapper benches/cosim/pl12_dc_wrap.sv) stopped in the same place. gdb on the
running ngspice: the main thread in `step ()` of ivlng.so, the vvp thread waiting in
`next_advance_cb` of ivlng.vpi.

**Cause:** the wrappers' ports sm[32:0] and sl[32:0] are 33 bits wide. d_cosim's Icarus bridge
(ivlng, ngspice as installed here) handles a port of up to 32 bits: a one-module deck with a shifting
output `[31:0]` ran 400 ns in 0.26 s, the same with `[32:0]` did not end; the 10-bit controller's
widest port is 10 bits.

**Fix:** benches/cosim/pl12_load_wrap.sv gives each string select as two ports, sm32 and sm_l[31:0]
(sl32, sl_l[31:0]), in the order of sm[32:0], so the deck's vector is unchanged; the one-module deck
split the same way ran (0.24 s, the same edge). power12 cut at 600 ns then ran in 68 s with the six
factors written and read back, all 96 outputs in one d_cosim instance.

The note on d_cosim's port count (dcosim-port-count.md) puts the stall on the count of outputs in one
instance and decodes the string's code in XSPICE gates instead; that change also removed the two
33-bit ports, which is what moved it: 33 outputs in one 33-bit port stall, 96 outputs in ports of 32
bits or fewer run. Either form serves; the split keeps pl12_strdec, the controller's own decoder, in
the transistor run.
