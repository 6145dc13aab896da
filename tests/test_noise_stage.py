from pathlib import Path

import pytest

from model import measure
import scripts

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/noise_split_stage.sp"
GM = "xdut.xcore.xgm."


def noise_post():
    return scripts.load("benches/noise_post.py")


@pytest.fixture(scope="module")
def sorted_case():
    post = noise_post()
    nets = post.series_merged(measure.device_nets(CASE))
    return post, nets


@pytest.mark.parametrize("name, group", [("xm1", "gm_pair"), ("xm2", "gm_pair"), ("xm3", "tail"),
                                         ("xr1", "degeneration"), ("xr5", "degeneration"), ("xr6", "degeneration"),
                                         ("xr7", "degeneration"), ("xr3", "gate_bias"), ("xr2", "replica"),
                                         ("xm5", "replica"), ("xm6", "replica")])
def test_split_stage_groups(sorted_case, name, group):
    post, nets = sorted_case
    assert post.group_of(nets[GM + name]) == group


def test_gate_resistors_count_with_the_pair(sorted_case):
    post, nets = sorted_case
    for name in ("rgp", "rgn"):
        assert post.group_of(nets[name]) == "gm_pair"
        assert post.pre_switch(nets[name])


def test_split_stage_is_pre_switch(sorted_case):
    post, nets = sorted_case
    for name in ("xm1", "xm3", "xr1", "xr6"):
        assert post.pre_switch(nets[GM + name]), name
    assert not post.pre_switch(nets["xdut.xcore.xload.xm1"])


def test_halves_keep_their_nets(sorted_case):
    # The tail node joins five devices, so no pair of halves is merged as a series chain.
    _, nets = sorted_case
    assert nets[GM + "xr1"] == {"xdut_xcore_xgm_tail", "xdut_xcore_xgm_source_p", "0"}
    assert nets[GM + "xr7"] == {"xdut_xcore_xgm_tail", "xdut_xcore_xgm_source_n", "0"}
