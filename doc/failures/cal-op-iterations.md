# The cal deck's operating point failed at reltol 1e-4 on five seeds

Seen: with reltol 1e-4 (in place of 1e-3 with xtrtol 7, which had stopped with 'timestep too small'
near a trip point on seed 13), 30 seeds of the cal bench at tt gave no value on seeds 3, 12, 14, 23
and 25: dynamic and true gmin stepping, source stepping and the transient start all failed at t = 0.
Tried: the bench's measurement phase started as the controller's frame (top plates on vmid with the
switches in hold, then a plain-gate track, then the boost), so that the bootstrap capacitors start
from a defined charge: the same five seeds still failed, so the sampler was not the cause. A 1e12 ohm
shunt on every node (rshunt) let the operating point converge but made each run three times slower.
Cause: Newton's method needs more than the default 100 iterations (itl1) for the operating point at
the tighter tolerance on those seeds; the gmin and source steps start only after that limit.
Fix: itl1 = 1000 in the cal deck. Seeds 3, 12, 14, 23 and 25 then pass the operating point, and seeds
3 and 12 give trim codes and trip points (trim 16, untrimmed 1.0 mV, trimmed 0.2 mV).
Follow-up (2026-12-24): the cause lay in the deck's start. d_cosim shows the wrapper's outputs only
from the first clock edge, so the operating point was solved with every output of the controller at 0:
the sampler off, the string's switches open, its sub string and output floating
(dc-no-op-controller-outputs-at-zero.md). With the outputs whose measurement-phase value is 1 held
there from t = 0 (benches/cal.sp), seeds 3, 12, 14, 23 and 25 reach their operating point within the
default 100 iterations (dynamic gmin stepping, as seed 0 does), and the deck no longer sets itl1.
