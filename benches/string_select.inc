* string_select: the select lines of a swept code, decoded as pl_strdec does
VCODE code 0 0
* code 8m + j closes sm<m>, sm<m+1> and sl<j> (m even) or sl<8-j> (m odd)
BM mm 0 V = floor((v(code) + 0.5)/8)
BJ jj 0 V = v(code) - 8*v(mm)
BO oo 0 V = v(mm) - 2*floor(v(mm)/2 + 0.25)
BJS js 0 V = v(jj) + v(oo)*(8 - 2*v(jj))
BSM0 sm0 0 V = ((abs(v(mm) - 0) < 0.5) || (abs(v(mm) + 1 - 0) < 0.5)) ? v(vdd) : 0
BSM1 sm1 0 V = ((abs(v(mm) - 1) < 0.5) || (abs(v(mm) + 1 - 1) < 0.5)) ? v(vdd) : 0
BSM2 sm2 0 V = ((abs(v(mm) - 2) < 0.5) || (abs(v(mm) + 1 - 2) < 0.5)) ? v(vdd) : 0
BSM3 sm3 0 V = ((abs(v(mm) - 3) < 0.5) || (abs(v(mm) + 1 - 3) < 0.5)) ? v(vdd) : 0
BSM4 sm4 0 V = ((abs(v(mm) - 4) < 0.5) || (abs(v(mm) + 1 - 4) < 0.5)) ? v(vdd) : 0
BSM5 sm5 0 V = ((abs(v(mm) - 5) < 0.5) || (abs(v(mm) + 1 - 5) < 0.5)) ? v(vdd) : 0
BSM6 sm6 0 V = ((abs(v(mm) - 6) < 0.5) || (abs(v(mm) + 1 - 6) < 0.5)) ? v(vdd) : 0
BSM7 sm7 0 V = ((abs(v(mm) - 7) < 0.5) || (abs(v(mm) + 1 - 7) < 0.5)) ? v(vdd) : 0
BSM8 sm8 0 V = ((abs(v(mm) - 8) < 0.5) || (abs(v(mm) + 1 - 8) < 0.5)) ? v(vdd) : 0
BSL0 sl0 0 V = (abs(v(js) - 0) < 0.5) ? v(vdd) : 0
BSL1 sl1 0 V = (abs(v(js) - 1) < 0.5) ? v(vdd) : 0
BSL2 sl2 0 V = (abs(v(js) - 2) < 0.5) ? v(vdd) : 0
BSL3 sl3 0 V = (abs(v(js) - 3) < 0.5) ? v(vdd) : 0
BSL4 sl4 0 V = (abs(v(js) - 4) < 0.5) ? v(vdd) : 0
BSL5 sl5 0 V = (abs(v(js) - 5) < 0.5) ? v(vdd) : 0
BSL6 sl6 0 V = (abs(v(js) - 6) < 0.5) ? v(vdd) : 0
BSL7 sl7 0 V = (abs(v(js) - 7) < 0.5) ? v(vdd) : 0
BSL8 sl8 0 V = (abs(v(js) - 8) < 0.5) ? v(vdd) : 0
