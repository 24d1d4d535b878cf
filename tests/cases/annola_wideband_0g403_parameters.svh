// Hand-written test input for the model testbench, annola_wideband at 0.403 GHz, with values near the schematic at tt.
// normal mode 20.23 dB at 164.7 deg, IIP3 -4.3 dBm with a3/a1 at -152 deg
// low-power mode 16.93 dB at 155.3 deg, IIP3 -5.1 dBm with a3/a1 at -145 deg
localparam string CORNER = "tt";
localparam real NORMAL_A1_RE = -9.903;
localparam real NORMAL_A1_IM = 2.713;
localparam real NORMAL_A3_RE = 357.9;
localparam real NORMAL_A3_IM = 80.99;
localparam real LOWPOWER_A1_RE = -6.378;
localparam real LOWPOWER_A1_IM = 2.930;
localparam real LOWPOWER_A3_RE = 298.1;
localparam real LOWPOWER_A3_IM = 56.41;
localparam real NORMAL_NOISE_FIGURE_DB = 3.62;
localparam real LOWPOWER_NOISE_FIGURE_DB = 5.32;
localparam real TAU_TO_LOWPOWER = 2.8e-9;
localparam real TAU_TO_NORMAL = 82.0e-9;
localparam integer NOISE_SEED = 1;
