# d_cosim passes on changes only: the dnl bench tracked at the wrong code

**Seen:** dnl bench, first pair: the top plates read 0 V at code 0 and -1.94 V at code 1023 (twice
the expected swing), while the other pairs were right.

**Cause:** the code sequencer (benches/cosim/dnl_seq.sv) declared its code register with the value
512. d_cosim hands the analog side a Verilog output only when it changes, and the bridges start at 0,
so during the first track the array sat at code 0 (b3 low) instead of the sampling state 512.

**Fix:** the register starts at 0 and takes 512 at the first clock edge, so the change reaches the
bridges before the first track. The controller's outputs take their values from its reset, which is
a change, so the converter benches were not affected (checked: trim 10000, b3 high during
calibration).
