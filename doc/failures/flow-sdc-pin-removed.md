# openroad crashed reading the flow's SDC after global placement removed a buffer

Seen: the flow stopped at 3_4_place_resized with 'pin _284_/A not found' and a segmentation fault in
set_sense.
Cause: pl_ctrl.sdc stops clk on the gates between rdy and the SAR register, found by walking the
netlist; the flow writes the SDC back out after each step with those pins by name, and timing-driven
global placement had removed a buffer among them (_284_), so a later step read a set_sense with an
empty pin list.
Fix: the SDC marks those gates dont_touch (kept in the database); flow/pre_cts.tcl releases them before
the clock tree, whose builder reconnects their clock inputs, and flow/post_cts.tcl reads the SDC again,
which finds the gates afresh and keeps them to the end.
