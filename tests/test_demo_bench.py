import numpy as np
import pytest

from benches import demo

NETLIST = """* stand-in
.subckt demo_row D DN CK CKN R RN Y VCC VEE VDD
X1 xu_sync1_mtail__a_1t0 vbias__a_2t3 VEE__label9xt1 VEE__label9xt2 sg13_lv_nmos w=2u l=1u
X2 VEE__label9xt3 vbias__a_2t4 xu_sync1_mtail__a_1t1 VEE__label9xt2 sg13_lv_nmos w=2u l=1u
X3 xu_sync2_mtail vbias VEE VEE sg13_lv_nmos w=2u l=1u
X4 xu_sync1_stail vbias VEE__label9xt5 VEE sg13_lv_nmos w=2u l=1u
X5 out xu_sync1_mtail VEE VEE sg13_lv_nmos w=2u l=1u
.ends demo_row
"""


def lines():
    return demo.block_body(NETLIST)[1]


# NETLIST

def test_block_body_reads_ports_and_lines():
    ports, body = demo.block_body(NETLIST)
    assert ports == ["D", "DN", "CK", "CKN", "R", "RN", "Y", "VCC", "VEE", "VDD"]
    assert len(body) == 5


def test_missing_block_fails():
    with pytest.raises(demo.BenchError):
        demo.block_body(NETLIST.replace("demo_row", "other_row"))


def test_tail_fingers_in_either_channel_order():
    fingers = demo.tail_fingers(lines(), "xu_sync1")
    assert [(number, vee) for number, _, vee in fingers] == [(0, "VEE__label9xt1"), (1, "VEE__label9xt3")]


def test_tail_without_fingers_fails():
    with pytest.raises(demo.BenchError):
        demo.tail_fingers(lines(), "xu_latch")


def test_finger_off_vee_fails():
    with pytest.raises(demo.BenchError):
        demo.tail_fingers([line.replace("VEE__label9xt1 VEE__label9xt2", "other VEE__label9xt2") for line in lines()],
                          "xu_sync1")


def test_sense_source_sits_between_finger_and_vee():
    fingers = demo.tail_fingers(lines(), "xu_sync1")
    changed, names = demo.with_sense(lines(), fingers, "far")
    assert names == ["vsense_far_0", "vsense_far_1"]
    assert changed[0].split()[3] == "sense_far_0"
    assert changed[1].split()[1] == "sense_far_1"
    assert changed[-2:] == ["vsense_far_0 sense_far_0 VEE__label9xt1 0", "vsense_far_1 sense_far_1 VEE__label9xt3 0"]


# FIGURES

def waves(vee=(0.004, 0.006), bias_step=0.003, q_right=True, y_right=True):
    time = np.linspace(0, demo.STOP, 7501)
    level = np.zeros_like(time)
    for change in demo.DATA_CHANGES:
        level = np.where(time >= change, 1 - level, level)
    q = np.where(level > 0, 0.2, -0.2) * (1 if q_right else -1)
    y = np.interp(time - 0.4 * demo.NS, time, level) * 1.2
    if not y_right:
        y = 1.2 - y
    found = {"v(vee__a)": np.full_like(time, vee[0]), "v(vee__b)": np.full_like(time, vee[1]),
             "v(vee__c)": np.full_like(time, 0.002),
             "v(vbias__a)": 0.64 + bias_step * (np.sin(time / 50e-12) > 0),
             "i(vsense_far_0)": np.full_like(time, 0.19e-3), "i(vsense_far_1)": np.full_like(time, 0.2e-3),
             "i(vsense_near_0)": np.full_like(time, 0.2e-3), "i(vsense_near_1)": np.full_like(time, 0.2e-3),
             "v(sync2_q)": q / 2, "v(sync2_qn)": -q / 2, "v(y)": y}
    probes = {"vee": ["v(vee__a)", "v(vee__b)"], "vee_near": ["v(vee__c)"], "vbias": ["v(vbias__a)"], "far": ["i(vsense_far_0)", "i(vsense_far_1)"],
              "near": ["i(vsense_near_0)", "i(vsense_near_1)"]}
    return time, found, probes


@pytest.mark.parametrize("vee", [(0.0099, 0.0101), (0.0101, 0.0099)])
def test_vee_drop_is_the_worst_piece(vee):
    time, found, probes = waves(vee=vee)
    assert demo.figures(time, found, probes, 1.2)["vee_drop_v"] == pytest.approx(0.0101)


def test_vbias_excursion_and_tail_ratio():
    time, found, probes = waves(bias_step=0.0051)
    figures = demo.figures(time, found, probes, 1.2)
    assert figures["vbias_excursion_v"] == pytest.approx(0.0051)
    assert figures["tail_far_ma"] == pytest.approx(0.39)
    assert figures["tail_ratio"] == pytest.approx(0.975)


def test_correct_outputs_pass_and_wrong_ones_fail():
    time, found, probes = waves()
    figures = demo.figures(time, found, probes, 1.2)
    assert (figures["sync_ok"], figures["y_ok"]) == (1, 1)
    assert figures["sync_latency_ps"] == pytest.approx(0, abs=1)
    time, found, probes = waves(y_right=False)
    assert demo.figures(time, found, probes, 1.2)["y_ok"] == 0
    time, found, probes = waves(q_right=False)
    with pytest.raises(demo.BenchError):
        demo.figures(time, found, probes, 1.2)


@pytest.mark.parametrize("lag, ok", [(0.29e-9, 1), (0.31e-9, 0)])
def test_synchroniser_latency_against_three_periods(lag, ok):
    time, found, probes = waves()
    found["v(sync2_q)"] = np.interp(time - lag, time, found["v(sync2_q)"])
    found["v(sync2_qn)"] = np.interp(time - lag, time, found["v(sync2_qn)"])
    figures = demo.figures(time, found, probes, 1.2)
    assert figures["sync_ok"] == ok
    assert figures["sync_latency_ps"] == pytest.approx(lag / 1e-12, abs=2)


def test_garbled_or_missing_waves_fail(tmp_path):
    with pytest.raises(demo.BenchError):
        demo.read_waves(tmp_path / "waves.dat", ["v(a)"])
    (tmp_path / "waves.dat").write_text("0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(demo.BenchError):
        demo.read_waves(tmp_path / "waves.dat", ["v(a)"])
