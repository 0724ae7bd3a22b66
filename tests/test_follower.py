import math

import numpy as np
import pytest

from aresize import fit
from aresize.blocks import follower

# BODY FACTOR FROM THE NETLIST
@pytest.mark.parametrize("line, k", [
    ("X1 vdd in out out sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1", 0),       # body on the source
    ("X1 vdd in out vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1", 1),       # body on ground
    ("X1 vdd in out pwell sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1", 1),     # body on another net
    ("X3 out__label3xt3 in__label1xt2 vdd__label0xt1 out__label3xt2 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1", 0),
])
def test_body_factor_from_the_netlist(line, k):
    text = f".subckt follower in out bn vdd vss\n{line}\nX2 out bn vss vss sky130_fd_pr__nfet_g5v0d10v5\n.ends\n"
    assert follower.body_factor(text) == k


def test_body_factor_is_never_taken_from_vsb():
    # The sink's body sits on its source, yet only devices on in decide k
    text = "X1 vdd in out vss nfet\nX2 out bn vss vss nfet\n"
    assert follower.body_factor(text) == 1


def test_body_factor_without_m1_fails():
    with pytest.raises(follower.FollowerError, match="no device with its gate on 'in'"):
        follower.body_factor("X2 out bn vss vss nfet\n")


def test_body_factor_disagreeing_fingers_fail():
    with pytest.raises(follower.FollowerError, match="disagree"):
        follower.body_factor("X1 vdd in out out nfet\nX2 vdd in out vss nfet\n")


# RELATIONS BY HAND
# gm1 36 uS, gmb1 14 uS, ro1 50 MOhm, rob 20 MOhm: 1/ro1 + 1/rob = 0.07 uS
def test_gain_by_hand():
    assert follower.Follower.gain(36e-6, 14e-6, 0, 50e6, 20e6) == pytest.approx(36 / 36.07, rel=1e-9)
    assert follower.Follower.gain(36e-6, 14e-6, 1, 50e6, 20e6) == pytest.approx(36 / 50.07, rel=1e-9)
    # the gain loss is what shows the output conductances: 0.07 / 36.07
    loss = 1 - follower.Follower.gain(36e-6, 14e-6, 0, 50e6, 20e6)
    assert loss == pytest.approx(1.94067e-3, rel=1e-4)


def test_output_resistance_by_hand():
    assert follower.Follower.output_resistance(36e-6, 14e-6, 0, 50e6, 20e6) == pytest.approx(27723.87, rel=1e-6)
    assert follower.Follower.output_resistance(36e-6, 14e-6, 1, 50e6, 20e6) == pytest.approx(19972.04, rel=1e-6)


def test_bandwidth_by_hand():
    # 20 fF through 25 kOhm and 1 pF through 25 kOhm: tau = 25.5 ns, 6.2413 MHz
    value = follower.Follower.bandwidth(20e-15, 25e3, 1e-16, 0.0, 1e-12, 25e3)
    assert value == pytest.approx(1 / (2 * math.pi * 25.5e-9), rel=1e-9)
    assert value == pytest.approx(6.2413e6, rel=1e-4)


# OPERATING POINT ON A TABLE OF KNOWN LAWS
class LinearTable:
    """ID = 10 uA/V (VGS - VTH) for each 4 um device, with gm 10 uS, gmbs 4 uS and gds 1 nS held constant."""
    width = 4.0
    axes = {"length": np.array([1.0, 2.0]), "vsb": np.linspace(0.0, 1.8, 13)}

    @staticmethod
    def threshold(vsb):
        return 0.8 + 0.5 * (math.sqrt(0.7 + vsb) - math.sqrt(0.7))

    def lookup(self, quantity, length, vgs, vds, vsb):
        vth = self.threshold(vsb)
        return {"id": 10e-6 * (vgs - vth), "gm": 10e-6, "gmbs": 4e-6, "gds": 1e-9, "vth": vth, "vdsat": 0.1,
                "cgs": 4e-15, "cgd": 1e-16, "cdb": 2e-15}[quantity]


def linear_follower(k):
    # M1 five fingers (20 um), Mr one unit, Mb two units: Mr sits at VGS 0.9 V, the sink carries 2 uA
    return follower.Follower(LinearTable(), fit.BodyFit(0.8, 0.5, 0.7, 0.0, (0.0, 1.8)),
                             20.0, 1.0, 4.0, 2.0, 8.0, 2.0, k, follower.BENCH)


def test_operating_point_by_hand_with_the_body_on_the_source():
    figures = linear_follower(0).figures(3.3)

    # 50 uA/V (VGS1 - 0.8) = 2 uA gives VGS1 = 0.84 V
    assert figures["vout"] == pytest.approx(1.16, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx(840.0, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(3.0, rel=1e-6)
    # gm1 50 uS, gds1 5 nS, gdsb 2 nS
    assert figures["gain_loss"] == pytest.approx(0.007 / 50.007, rel=1e-6)
    assert figures["rout_kohm"] == pytest.approx(1e-3 / 50.007e-6, rel=1e-6)
    # Rgs and RCL both come to 1/(gm1 + gds1 + gdsb); Cgs 20 fF, CL 1 pF plus 4 fF of sink drain
    assert figures["bw_mhz"] == pytest.approx(50.007e-6 / (2 * math.pi * 1.024e-12) / 1e6, rel=1e-6)


def test_operating_point_by_hand_with_the_body_on_ground():
    figures = linear_follower(1).figures(3.3)

    # VGS1 - VTH(Vout) = 0.04 V with Vout = 2.0 - VGS1, solved by repeated substitution
    vout = 1.0
    for _ in range(60):
        vout = 2.0 - 0.04 - LinearTable.threshold(vout)
    assert figures["vout"] == pytest.approx(vout, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx((2.0 - vout) * 1e3, abs=1e-3)
    # gmb1 20 uS now loads the output
    assert figures["gain"] == pytest.approx(50 / 70.007, rel=1e-6)
    assert figures["rout_kohm"] == pytest.approx(1e-3 / 70.007e-6, rel=1e-6)
    assert figures["bw_mhz"] == pytest.approx(70.007e-6 / (2 * math.pi * 1.024e-12) / 1e6, rel=1e-6)


def test_incremental_gain_by_hand():
    assert linear_follower(0).incremental_gain_min(3.0) == pytest.approx(50 / 50.007, rel=1e-9)


class SlopedTable(LinearTable):
    """As LinearTable, with gds = 1 nS (1 + 20 VDS) on the devices of one length only."""

    def __init__(self, sloped_length):
        self.sloped_length = sloped_length

    def lookup(self, quantity, length, vgs, vds, vsb):
        if quantity == "gds" and length == self.sloped_length:
            return 1e-9 * (1 + 20 * vds)
        return super().lookup(quantity, length, vgs, vds, vsb)


@pytest.mark.parametrize("sloped_length, least_at", [(1.0, 0.4), (2.0, 1.8)])
def test_least_incremental_gain_at_either_end(sloped_length, least_at):
    # M1's VDS (3.0 V - Vout) falls along the sweep while the sink's VDS (Vout) rises, so the least gain
    # lies at the first point when M1's gds slopes and at the last when the sink's does
    relation = follower.Follower(SlopedTable(sloped_length), fit.BodyFit(0.8, 0.5, 0.7, 0.0, (0.0, 1.8)),
                                 20.0, 1.0, 4.0, 2.0, 8.0, 2.0, 0, follower.BENCH)

    def gain(vout):
        m1_gds = 5e-9 * ((1 + 20 * (3.0 - vout)) if sloped_length == 1.0 else 1)
        sink_gds = 2e-9 * ((1 + 20 * vout) if sloped_length == 2.0 else 1)
        return 50e-6 / (50e-6 + m1_gds + sink_gds)

    points = [0.4 + 1.4 * index / 7 for index in range(8)]
    assert min(points, key=gain) == pytest.approx(least_at)
    assert relation.incremental_gain_min(3.0) == pytest.approx(gain(least_at), rel=1e-9)


def test_shift_sigma_by_hand():
    # M1: 8.2 mV um / sqrt(20 um^2); unit: 8.2 / sqrt(8); mirror referred by (gm/ID)b / (gm/ID)1 = 10 / 25
    sigma_m1 = 8.2 / math.sqrt(20)
    mirror = 8.2 / math.sqrt(8) * math.sqrt(1 + 1 / 2) * 10 / 25
    value = linear_follower(0).shift_sigma_mv(8.2e-3, 3.3, ref_units=1, sink_units=2)
    assert value == pytest.approx(math.hypot(sigma_m1, mirror), rel=1e-6)
    assert value == pytest.approx(2.3193, rel=1e-4)


# SIZES THE TABLES CAN SPEAK FOR
def test_width_off_the_table_fails():
    from aresize import design
    from conftest import CASES

    with pytest.raises(follower.FollowerError, match="width 5 um differs from the tables' 4 um"):
        follower.check_sizes(design.load(CASES / "follower_start.toml"), LinearTable())


def test_kit_mismatch_parameter_is_read():
    text = "+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT\n"
    assert follower.threshold_mismatch(text, "sky130_fd_pr__nfet_g5v0d10v5") == pytest.approx(8.2e-3)
    with pytest.raises(follower.FollowerError, match="no threshold mismatch"):
        follower.threshold_mismatch(text, "sky130_fd_pr__pfet_g5v0d10v5")
