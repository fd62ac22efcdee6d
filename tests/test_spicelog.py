import pytest

from measure import spicelog

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                      0.735
xdut.xcore.vcp                        0.348125
xbias.coredeg                        0.0498042
ref                                1.86011e-08
xpfd.dn                           -2.5e-07
vref#branch                        7.07604e-13
vsupply#branch                    -0.000225454

aword#branch_1_0                             0

No. of Data Rows : 429
"""


def test_table_is_read_with_signs_and_exponents():
    voltages = spicelog.initial_solution(LOG)
    assert voltages == {"vdd": 0.735, "xdut.xcore.vcp": 0.348125, "xbias.coredeg": 0.0498042,
                        "ref": 1.86011e-08, "xpfd.dn": -2.5e-07}


def test_branches_and_lines_after_the_table_are_left_out():
    voltages = spicelog.initial_solution(LOG)
    assert not any("#" in node for node in voltages)
    assert "no." not in voltages


def test_nodeset_skips_the_held_nodes():
    lines = spicelog.nodeset({"vctrl": 0.33, "nbias": 0.320551, "xpfd.dn": -2.5e-07}, skip={"vctrl"})
    assert lines == ".nodeset v(nbias)=0.320551\n.nodeset v(xpfd.dn)=-2.5e-07\n"


def test_missing_table_fails():
    with pytest.raises(ValueError):
        spicelog.initial_solution("doAnalyses: TRAN:  Timestep too small\n")


def test_garbled_row_fails():
    with pytest.raises(ValueError):
        spicelog.initial_solution(LOG.replace("0.348125", "0.34x8125"))


def test_empty_table_fails():
    head = LOG.split("vdd ")[0]
    with pytest.raises(ValueError):
        spicelog.initial_solution(head + "\n")


def test_two_tables_fail():
    with pytest.raises(ValueError):
        spicelog.initial_solution(LOG + LOG)
