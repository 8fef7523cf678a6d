import pytest

from benchlib import BenchError, read_snapshot
from injection import MeasureError, restart_lines
from loop import restart_levels

CASE = "tests/cases/warm_snapshot.ic"


def snapshot_text():
    with open(CASE) as case:
        return case.read()


def test_snapshot_values_and_names():
    values = read_snapshot(snapshot_text())
    assert len(values) == 14
    assert values["xip.n0"] == pytest.approx(0.5125)
    assert values["xip.p0"] == pytest.approx(0.1874)
    assert values["xip.xring.bp0_2"] == pytest.approx(-0.0613)
    assert read_snapshot(".IC V(Xip.N0)=0.25")["xip.n0"] == pytest.approx(0.25)


@pytest.mark.parametrize("text", ["", "* comments only\n", ".ic v(xip.n0) = nan", ".ic v(xip.n0) = high",
                                  ".ic v(xip.n0) 0.3", "v(xip.n0) = 0.3", ".ic v(xip.n0 = 0.3"])
def test_garbled_snapshot_fails(text):
    with pytest.raises(BenchError):
        read_snapshot(text)


def test_restart_takes_the_bias_from_its_operating_point():
    held = {"xip.vtn": 0.40, "xip.vtp": 0.28, "xip.xbias.pa": 0.16}
    levels = restart_levels(snapshot_text(), held)
    assert levels["xip.vtn"] == pytest.approx(0.40)
    assert levels["xip.vtp"] == pytest.approx(0.28)
    assert levels["xip.xbias.pa"] == pytest.approx(0.16)
    assert levels["xip.n0"] == pytest.approx(0.5125)
    assert levels["xip.xdiv8.x1.dyn"] == pytest.approx(0.6931)
    assert levels["band3"] == pytest.approx(0.7)


def test_restart_leaves_driven_nodes_to_their_sources():
    levels = restart_levels(snapshot_text(), {"xip.vtn": 0.40, "xip.vtp": 0.28})
    for node in ["vdd", "vddl", "refsrc", "ref", "band3_src", "trim_l8", "xip.xbias.pa"]:
        assert node not in levels


def test_restart_without_ring_nodes_fails():
    with pytest.raises(BenchError):
        restart_levels(".ic v(vdd) = 0.7\n.ic v(xip.vtn) = 0.4\n", {"xip.vtn": 0.4})


def test_injection_restart_drops_its_driven_nodes():
    lines = restart_lines(".ic v(vdd) = 0.7\n.ic v(band3) = 0.7\n.ic v(n0) = 0.5125\n.ic v(xinj.enq) = 0.7\n")
    assert lines == [".ic v(n0)=0.5125"]


@pytest.mark.parametrize("text", [".ic v(n0) = nan", ".ic v(n0) 0.3", ".ic v(vdd) = 0.7"])
def test_injection_restart_fails_on_a_garbled_or_ringless_snapshot(text):
    with pytest.raises(MeasureError):
        restart_lines(text)
