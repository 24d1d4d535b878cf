from pathlib import Path

import simulate

POINTS = [("tt", 0), ("tt", 1), ("ss_cold", 0), ("ss_cold", 1), ("ff_hot", 0), ("ff_hot", 1)]
STACKS = 120
CONTROL = """.control
set num_threads=1
optran 1 1 1 0 0 0
alterparam lowpower={lowpower}
reset
op
let core_ma = 1000*i(l.xdut.xls.l1)
let follower_ma = 1000*@m.xdut.xbuffer.xsink.msky130_fd_pr__nfet_01v8[id]
let supply_ma = -1000*i(vsupply)
let vgs1 = v(xdut.xcore.gate) - v(xdut.source)
let vth1 = @m.xdut.xcore.xstack1.xm1.msky130_fd_pr__nfet_01v8[vth]
let vdsat1 = @m.xdut.xcore.xstack1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let shared = v(xdut.xcore.xstack1.shared)
let cascode = v(xdut.cascode_bias)
let gm1_ms = {stacks}*1000*@m.xdut.xcore.xstack1.xm1.msky130_fd_pr__nfet_01v8[gm]
echo "core_ma = $&core_ma"
echo "follower_ma = $&follower_ma"
echo "supply_ma = $&supply_ma"
echo "vgs1_v = $&vgs1"
echo "vth1_v = $&vth1"
echo "vdsat1_v = $&vdsat1"
echo "shared_v = $&shared"
echo "cascode_bias_v = $&cascode"
echo "gm1_ms = $&gm1_ms"
.endc
"""


def main():
    rows = []
    for corner, lowpower in POINTS:
        mode = "lowpower" if lowpower else "normal"
        control = CONTROL.replace("{lowpower}", str(lowpower)).replace("{stacks}", str(STACKS))
        output = simulate.run(Path("build/operating_point") / f"{corner}_{mode}", "ANNOLA operating point",
                              simulate.corners()[corner], simulate.circuit("ac") + control)
        values = simulate.figures(output)
        rows.append({"corner": corner, "mode": mode, **{key: round(value, 4) for key, value in values.items()}})
    simulate.write_rows("doc/operating_point.csv", rows)


if __name__ == "__main__":
    main()
