* string12_select: the select lines of a swept code, decoded for pl12_rstring
VCODE code 0 0
* v(code), 0..1023, from the deck's source VCODE; code 32m + j closes sm<m>, sm<m+1> and sl<j>
* (m even) or sl<32-j> (m odd)
BM mm 0 V = floor((v(code) + 0.5)/32)
BJ jj 0 V = v(code) - 32*v(mm)
BO oo 0 V = v(mm) - 2*floor(v(mm)/2 + 0.25)
BJS js 0 V = v(jj) + v(oo)*(32 - 2*v(jj))
BSM0 sm0 0 V = ((abs(v(mm) - 0) < 0.5) || (abs(v(mm) + 1 - 0) < 0.5)) ? v(vdd) : 0
BSM1 sm1 0 V = ((abs(v(mm) - 1) < 0.5) || (abs(v(mm) + 1 - 1) < 0.5)) ? v(vdd) : 0
BSM2 sm2 0 V = ((abs(v(mm) - 2) < 0.5) || (abs(v(mm) + 1 - 2) < 0.5)) ? v(vdd) : 0
BSM3 sm3 0 V = ((abs(v(mm) - 3) < 0.5) || (abs(v(mm) + 1 - 3) < 0.5)) ? v(vdd) : 0
BSM4 sm4 0 V = ((abs(v(mm) - 4) < 0.5) || (abs(v(mm) + 1 - 4) < 0.5)) ? v(vdd) : 0
BSM5 sm5 0 V = ((abs(v(mm) - 5) < 0.5) || (abs(v(mm) + 1 - 5) < 0.5)) ? v(vdd) : 0
BSM6 sm6 0 V = ((abs(v(mm) - 6) < 0.5) || (abs(v(mm) + 1 - 6) < 0.5)) ? v(vdd) : 0
BSM7 sm7 0 V = ((abs(v(mm) - 7) < 0.5) || (abs(v(mm) + 1 - 7) < 0.5)) ? v(vdd) : 0
BSM8 sm8 0 V = ((abs(v(mm) - 8) < 0.5) || (abs(v(mm) + 1 - 8) < 0.5)) ? v(vdd) : 0
BSM9 sm9 0 V = ((abs(v(mm) - 9) < 0.5) || (abs(v(mm) + 1 - 9) < 0.5)) ? v(vdd) : 0
BSM10 sm10 0 V = ((abs(v(mm) - 10) < 0.5) || (abs(v(mm) + 1 - 10) < 0.5)) ? v(vdd) : 0
BSM11 sm11 0 V = ((abs(v(mm) - 11) < 0.5) || (abs(v(mm) + 1 - 11) < 0.5)) ? v(vdd) : 0
BSM12 sm12 0 V = ((abs(v(mm) - 12) < 0.5) || (abs(v(mm) + 1 - 12) < 0.5)) ? v(vdd) : 0
BSM13 sm13 0 V = ((abs(v(mm) - 13) < 0.5) || (abs(v(mm) + 1 - 13) < 0.5)) ? v(vdd) : 0
BSM14 sm14 0 V = ((abs(v(mm) - 14) < 0.5) || (abs(v(mm) + 1 - 14) < 0.5)) ? v(vdd) : 0
BSM15 sm15 0 V = ((abs(v(mm) - 15) < 0.5) || (abs(v(mm) + 1 - 15) < 0.5)) ? v(vdd) : 0
BSM16 sm16 0 V = ((abs(v(mm) - 16) < 0.5) || (abs(v(mm) + 1 - 16) < 0.5)) ? v(vdd) : 0
BSM17 sm17 0 V = ((abs(v(mm) - 17) < 0.5) || (abs(v(mm) + 1 - 17) < 0.5)) ? v(vdd) : 0
BSM18 sm18 0 V = ((abs(v(mm) - 18) < 0.5) || (abs(v(mm) + 1 - 18) < 0.5)) ? v(vdd) : 0
BSM19 sm19 0 V = ((abs(v(mm) - 19) < 0.5) || (abs(v(mm) + 1 - 19) < 0.5)) ? v(vdd) : 0
BSM20 sm20 0 V = ((abs(v(mm) - 20) < 0.5) || (abs(v(mm) + 1 - 20) < 0.5)) ? v(vdd) : 0
BSM21 sm21 0 V = ((abs(v(mm) - 21) < 0.5) || (abs(v(mm) + 1 - 21) < 0.5)) ? v(vdd) : 0
BSM22 sm22 0 V = ((abs(v(mm) - 22) < 0.5) || (abs(v(mm) + 1 - 22) < 0.5)) ? v(vdd) : 0
BSM23 sm23 0 V = ((abs(v(mm) - 23) < 0.5) || (abs(v(mm) + 1 - 23) < 0.5)) ? v(vdd) : 0
BSM24 sm24 0 V = ((abs(v(mm) - 24) < 0.5) || (abs(v(mm) + 1 - 24) < 0.5)) ? v(vdd) : 0
BSM25 sm25 0 V = ((abs(v(mm) - 25) < 0.5) || (abs(v(mm) + 1 - 25) < 0.5)) ? v(vdd) : 0
BSM26 sm26 0 V = ((abs(v(mm) - 26) < 0.5) || (abs(v(mm) + 1 - 26) < 0.5)) ? v(vdd) : 0
BSM27 sm27 0 V = ((abs(v(mm) - 27) < 0.5) || (abs(v(mm) + 1 - 27) < 0.5)) ? v(vdd) : 0
BSM28 sm28 0 V = ((abs(v(mm) - 28) < 0.5) || (abs(v(mm) + 1 - 28) < 0.5)) ? v(vdd) : 0
BSM29 sm29 0 V = ((abs(v(mm) - 29) < 0.5) || (abs(v(mm) + 1 - 29) < 0.5)) ? v(vdd) : 0
BSM30 sm30 0 V = ((abs(v(mm) - 30) < 0.5) || (abs(v(mm) + 1 - 30) < 0.5)) ? v(vdd) : 0
BSM31 sm31 0 V = ((abs(v(mm) - 31) < 0.5) || (abs(v(mm) + 1 - 31) < 0.5)) ? v(vdd) : 0
BSM32 sm32 0 V = ((abs(v(mm) - 32) < 0.5) || (abs(v(mm) + 1 - 32) < 0.5)) ? v(vdd) : 0
BSL0 sl0 0 V = (abs(v(js) - 0) < 0.5) ? v(vdd) : 0
BSL1 sl1 0 V = (abs(v(js) - 1) < 0.5) ? v(vdd) : 0
BSL2 sl2 0 V = (abs(v(js) - 2) < 0.5) ? v(vdd) : 0
BSL3 sl3 0 V = (abs(v(js) - 3) < 0.5) ? v(vdd) : 0
BSL4 sl4 0 V = (abs(v(js) - 4) < 0.5) ? v(vdd) : 0
BSL5 sl5 0 V = (abs(v(js) - 5) < 0.5) ? v(vdd) : 0
BSL6 sl6 0 V = (abs(v(js) - 6) < 0.5) ? v(vdd) : 0
BSL7 sl7 0 V = (abs(v(js) - 7) < 0.5) ? v(vdd) : 0
BSL8 sl8 0 V = (abs(v(js) - 8) < 0.5) ? v(vdd) : 0
BSL9 sl9 0 V = (abs(v(js) - 9) < 0.5) ? v(vdd) : 0
BSL10 sl10 0 V = (abs(v(js) - 10) < 0.5) ? v(vdd) : 0
BSL11 sl11 0 V = (abs(v(js) - 11) < 0.5) ? v(vdd) : 0
BSL12 sl12 0 V = (abs(v(js) - 12) < 0.5) ? v(vdd) : 0
BSL13 sl13 0 V = (abs(v(js) - 13) < 0.5) ? v(vdd) : 0
BSL14 sl14 0 V = (abs(v(js) - 14) < 0.5) ? v(vdd) : 0
BSL15 sl15 0 V = (abs(v(js) - 15) < 0.5) ? v(vdd) : 0
BSL16 sl16 0 V = (abs(v(js) - 16) < 0.5) ? v(vdd) : 0
BSL17 sl17 0 V = (abs(v(js) - 17) < 0.5) ? v(vdd) : 0
BSL18 sl18 0 V = (abs(v(js) - 18) < 0.5) ? v(vdd) : 0
BSL19 sl19 0 V = (abs(v(js) - 19) < 0.5) ? v(vdd) : 0
BSL20 sl20 0 V = (abs(v(js) - 20) < 0.5) ? v(vdd) : 0
BSL21 sl21 0 V = (abs(v(js) - 21) < 0.5) ? v(vdd) : 0
BSL22 sl22 0 V = (abs(v(js) - 22) < 0.5) ? v(vdd) : 0
BSL23 sl23 0 V = (abs(v(js) - 23) < 0.5) ? v(vdd) : 0
BSL24 sl24 0 V = (abs(v(js) - 24) < 0.5) ? v(vdd) : 0
BSL25 sl25 0 V = (abs(v(js) - 25) < 0.5) ? v(vdd) : 0
BSL26 sl26 0 V = (abs(v(js) - 26) < 0.5) ? v(vdd) : 0
BSL27 sl27 0 V = (abs(v(js) - 27) < 0.5) ? v(vdd) : 0
BSL28 sl28 0 V = (abs(v(js) - 28) < 0.5) ? v(vdd) : 0
BSL29 sl29 0 V = (abs(v(js) - 29) < 0.5) ? v(vdd) : 0
BSL30 sl30 0 V = (abs(v(js) - 30) < 0.5) ? v(vdd) : 0
BSL31 sl31 0 V = (abs(v(js) - 31) < 0.5) ? v(vdd) : 0
BSL32 sl32 0 V = (abs(v(js) - 32) < 0.5) ? v(vdd) : 0
