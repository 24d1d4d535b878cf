from pathlib import Path

import simulate

SUPPLIES = [1.62, 1.71, 1.8, 1.89, 1.98]
CONTROL = """.control
set num_threads=1
optran 1 1 1 0 0 0
op
let core = i(l.xdut.xls.l1)
let replica = @m.xdut.xmirror.xm1r.msky130_fd_pr__nfet_01v8[id]
let core_ma = 1000*core
let replica_ua = 1e6*replica
let ratio = core/replica
echo "core_ma = $&core_ma"
echo "replica_ua = $&replica_ua"
echo "ratio = $&ratio"
.endc
"""


def main():
    corner = dict(simulate.corners()["tt"])
    circuit = simulate.circuit("ac")
    rows = []
    for supply in SUPPLIES:
        corner["vdd"] = supply
        values = simulate.figures(simulate.run(Path("build/vdd_sweep") / f"vdd_{supply}", "ANNOLA core current",
                                               corner, circuit + CONTROL))
        rows.append({"vdd_v": supply, "core_ma": round(values["core_ma"], 4),
                     "replica_ua": round(values["replica_ua"], 2), "core_over_replica": round(values["ratio"], 3)})
    simulate.write_rows("doc/core_current_vdd.csv", rows)


if __name__ == "__main__":
    main()
