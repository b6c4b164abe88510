* pl12_core: the 12-bit converter's analog core

.subckt pl12_core vinp vinn vrefp vrefn smp bst cal strobe quiet b3 b2 b1 b0 r
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15 sm16 sm17 sm18 sm19 sm20 sm21 sm22 sm23 sm24 sm25 sm26 sm27 sm28 sm29 sm30 sm31 sm32
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 sl16 sl17 sl18 sl19 sl20 sl21 sl22 sl23 sl24 sl25 sl26 sl27 sl28 sl29 sl30 sl31 sl32
+ trim4 trim3 trim2 trim1 trim0 half cmp cmpn rdy vdd vss
* The paced-ladder architecture, section The 12-bit version (pl12): pl_core's sampler and comparator, the
* array with its redundant half unit r, and the two 10-bit strings with their shared select drivers.
* sampler: vmid comes from the P string's middle node
xsamp vinp vinn topp topn vmid smp bst cal vdd vss pl_sampler
* array: P bottom plates take b and r, N take their complements inside the cell; Cx plates on the strings
xcdac topp topn b3 b2 b1 b0 r xp xn vrefp vrefn vdd vss pl12_cdac
* both strings in one cell: P from VREFP at code 0 toward VREFN, N the other way, one set of drivers
xstr vrefp vrefn
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15 sm16 sm17 sm18 sm19 sm20 sm21 sm22 sm23 sm24 sm25 sm26 sm27 sm28 sm29 sm30 sm31 sm32
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 sl16 sl17 sl18 sl19 sl20 sl21 sl22 sl23 sl24 sl25 sl26 sl27 sl28 sl29 sl30 sl31 sl32
+ xp xn vmid vdd vss pl12_rstring
* comparator on the top plates; quiet in the string and calibration decisions
xcomp topp topn strobe trim4 trim3 trim2 trim1 trim0 half quiet cmp cmpn rdy vdd vss pl_comp
.ends pl12_core
