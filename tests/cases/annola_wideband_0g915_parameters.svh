// Hand-written test input for the model testbench, annola_wideband at 0.915 GHz, with values near the schematic at tt.
// normal mode 19.33 dB at 127.9 deg, IIP3 -7.2 dBm with a3/a1 at -130 deg
// low-power mode 15.45 dB at 109.4 deg, IIP3 -9.9 dBm with a3/a1 at -130 deg
// The step to low power settles faster than one sample, as the mirror's kick capacitor makes it.
localparam string CORNER = "tt";
localparam real NORMAL_A1_RE = -5.686;
localparam real NORMAL_A1_IM = 7.309;
localparam real NORMAL_A3_RE = 653.9;
localparam real NORMAL_A3_IM = -21.08;
localparam real LOWPOWER_A1_RE = -1.966;
localparam real LOWPOWER_A1_IM = 5.587;
localparam real LOWPOWER_A3_RE = 731.5;
localparam real LOWPOWER_A3_IM = -271.9;
localparam real NORMAL_NOISE_FIGURE_DB = 3.85;
localparam real LOWPOWER_NOISE_FIGURE_DB = 5.82;
localparam real TAU_TO_LOWPOWER = 2.8e-9;
localparam real TAU_TO_NORMAL = 82.0e-9;
localparam integer NOISE_SEED = 1;
