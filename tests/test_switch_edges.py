from pathlib import Path

import pytest

from dhara.cells import common, switch
from dhara.cells.switch import SwitchParams
from devices import bench_at_tt, ngspice, value

BENCH = Path(__file__).resolve().parent.parent / "benches" / "primitives" / "switch.sp"

TIMING = """.control
tran 1p 1n
meas tran ck_mid when v(ck)=0.6 fall=1
meas tran ckb_mid when v(ckb)=0.6 rise=1
meas tran ck_fall trig v(ck) val=1.08 fall=1 targ v(ck) val=0.12 fall=1
let lag_ps = (ckb_mid - ck_mid) * 1e12
let fall_ps = ck_fall * 1e12
print lag_ps fall_ps
.endc
.end
"""


@pytest.mark.parametrize("tedge, tskew, lag", [("30p", "0", 0.0), ("30p", "10p", 10.0), ("100p", "-5p", -5.0)])
def test_skew_makes_ckb_late_when_positive(tmp_path, tedge, tskew, lag):
    circuit, _ = bench_at_tt(BENCH, common.spice(switch.netlist(SwitchParams())))
    circuit = circuit.replace("tedge=30p topen=0.2n tskew=0", f"tedge={tedge} topen=0.2n tskew={tskew}")
    output = ngspice(circuit + TIMING, tmp_path)
    assert value(output, "lag_ps") == pytest.approx(lag, abs=0.05)
    # a linear ramp spends 80 % of its time between 10 and 90 %
    assert value(output, "fall_ps") == pytest.approx(0.8 * float(tedge.rstrip("p")), rel=1e-3)
