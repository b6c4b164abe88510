// factors_tt: the calibration factors that the power bench power12 writes back at tt
// Nominal placeholders, not measured: the weights W_r, W_0, W_1, W_2, W_3 at their nominal 128, 256,
// 512, 1024 and 2048 LSB12 (in 1/32 LSB12) and the trim at its reset code 16, until this file is made
// from the factors of a dc12 run at tt (its record pl12_cal.txt, lines "factor a value").
localparam logic [17:0] FACTOR_0 = 18'd4096;    // W_r
localparam logic [17:0] FACTOR_1 = 18'd8192;    // W_0
localparam logic [17:0] FACTOR_2 = 18'd16384;   // W_1
localparam logic [17:0] FACTOR_3 = 18'd32768;   // W_2
localparam logic [17:0] FACTOR_4 = 18'd65536;   // W_3
localparam logic [17:0] FACTOR_5 = 18'd16;      // trim
