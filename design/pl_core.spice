* pl_core: the analog core of paced-ladder (architecture.md, block diagram). Not a sign-off cell: it
* only wires the four leaf blocks; decks include it, and the controller (rtl/pl_ctrl.sv) drives its
* logic inputs.
*
*   vinp vinn            analog inputs (0.5 V common mode, +-1.0 V differential)
*   vrefp vrefn          references, 1.0 V and 0 V
*   smp bst cal          sampler: track, boost enable (c1, c2), top plates on vmid (calibration)
*   strobe               the comparator's clock (high: decide, low: reset)
*   b3..b0               array bits 9..6
*   sm0..sm8 sl0..sl8    string switches (both strings take the same lines)
*   trim4..trim0 half    comparator trim and calibration half step
*   cmp cmpn rdy         comparator decision (cmp = 1: topp > topn), its complement, ready
* Inner nets for benches: topp topn (top plates), xp xn (string outputs), vmid.

.subckt pl_core vinp vinn vrefp vrefn smp bst cal strobe b3 b2 b1 b0
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8
+ trim4 trim3 trim2 trim1 trim0 half cmp cmpn rdy vdd vss
* sampler: vmid comes from the P string alone (design-review.md, below the bar)
xsamp vinp vinn topp topn vmid smp bst cal vdd vss pl_sampler
* array: P bottom plates take b, N take ~b inside the cell; Cx plates on the string outputs
xcdac topp topn b3 b2 b1 b0 xp xn vrefp vrefn vdd vss pl_cdac
* P string runs from VREFP at code 0 toward VREFN; N string the other way
xstrp vrefp vrefn sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 xp vmid vdd vss pl_rstring
xstrn vrefn vrefp sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 xn vmidn vdd vss pl_rstring
* comparator on the top plates
xcomp topp topn strobe trim4 trim3 trim2 trim1 trim0 half cmp cmpn rdy vdd vss pl_comp
.ends pl_core
