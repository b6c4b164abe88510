* pl_core: the analog core

.subckt pl_core vinp vinn vrefp vrefn smp bst cal strobe b3 b2 b1 b0
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8
+ trim4 trim3 trim2 trim1 trim0 half cmp cmpn rdy vdd vss
* sampler: vmid comes from the P string alone (the two strings' n4 differ by a few mV)
xsamp vinp vinn topp topn vmid smp bst cal vdd vss pl_sampler
* array: P bottom plates take b, N take ~b inside the cell; Cx plates on the string outputs
xcdac topp topn b3 b2 b1 b0 xp xn vrefp vrefn vdd vss pl_cdac
* P string runs from VREFP at code 0 toward VREFN; N string the other way
xstrp vrefp vrefn sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 xp vmid vdd vss pl_rstring
xstrn vrefn vrefp sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 xn vmidn vdd vss pl_rstring
* comparator on the top plates
xcomp topp topn strobe trim4 trim3 trim2 trim1 trim0 half vss cmp cmpn rdy vdd vss pl_comp
.ends pl_core
