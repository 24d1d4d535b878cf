// Hand-written test input for the model testbench, with values near the extracted circuit at tt.
// normal mode 15.84 dB at -48.9 deg, IIP3 -1.2 dBm with a3/a1 at -87 deg
// low-power mode 12.89 dB at -64.9 deg, IIP3 -4 dBm with a3/a1 at -100 deg
localparam string CORNER = "tt";
localparam real NORMAL_A1_RE = 4.07205;
localparam real NORMAL_A1_IM = -4.66788;
localparam real NORMAL_A3_RE = -78.1879;
localparam real NORMAL_A3_IM = -75.7693;
localparam real LOWPOWER_A1_RE = 1.87098;
localparam real LOWPOWER_A1_IM = -3.99412;
localparam real LOWPOWER_A3_RE = -142.619;
localparam real LOWPOWER_A3_IM = -38.4817;
localparam real NORMAL_NOISE_FIGURE_DB = 2.5;
localparam real LOWPOWER_NOISE_FIGURE_DB = 3.4;
localparam real TAU_TO_LOWPOWER = 0.10e-6;
localparam real TAU_TO_NORMAL = 0.12e-6;
localparam integer NOISE_SEED = 1;
