import pytest

from upmix.coupling import CouplingError, main, read_netlist, senses, terms, value

CASE = "tests/cases/coupling_core.spice"


def test_values_and_pieces():
    coupling, nets = read_netlist(CASE)
    assert coupling[frozenset(("ga_n", "out_p"))] == pytest.approx(1.6)
    assert coupling[frozenset(("vdd", "vss"))] == pytest.approx(1000.0)
    assert {"ga_n", "gb_n", "t", "tdn", "c", "cdn", "out_p", "out_n", "na"} <= nets
    assert "out_p__1" not in nets


def test_terms():
    # gate: (1.6 - 1.2) - (0.8 - 0.9) = 0.5; inputs: (0.3 - 0.1) - 0.05 = 0.15 and (0 - 0.02) - 0.01 = -0.03
    gate, inputs = terms(*read_netlist(CASE))
    assert gate == pytest.approx(0.5)
    assert inputs == pytest.approx(0.15)


def test_other_subcircuits_are_left_out():
    coupling, _ = read_netlist(CASE)
    assert coupling[frozenset(("t", "out_p"))] == pytest.approx(0.3)


def test_suffixes():
    assert value("1.2f") == pytest.approx(1.2e-15)
    assert value("3meg") == pytest.approx(3e6)
    assert value("2.5e-16") == pytest.approx(2.5e-16)
    with pytest.raises(CouplingError):
        value("many")


def test_missing_net_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(open(CASE).read().replace("gb_n", "gb_x"))
    with pytest.raises(CouplingError, match="gb_n"):
        terms(*read_netlist(netlist))
    with pytest.raises(SystemExit) as stop:
        main([str(netlist)])
    assert stop.value.code != 0


def test_unreadable_or_empty_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "absent.spice")])
    assert stop.value.code != 0
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt mixer_core t tdn c cdn bb_p bb_n out_p out_n vdd vss\n.ends\n")
    with pytest.raises(CouplingError, match="no capacitors"):
        read_netlist(bare)


def test_prints_figures(capsys):
    main([CASE])
    printed = capsys.readouterr().out
    assert "gate_coupling_ff = 0.5000" in printed
    assert "input_coupling_ff = 0.1500" in printed


def test_sense_couplings(tmp_path, capsys):
    # the case has no sense nets, so it gives no sense figures at all
    assert senses(*read_netlist(CASE)) == {}
    netlist = tmp_path / "core.spice"
    netlist.write_text(open(CASE).read().replace(
        "Cw10 vdd vss 1p\n",
        "Cw10 vdd vss 1p\nXs0 sense_a ga_n vcm_s vdd sg13_lv_pmos w=4u l=0.13u\n"
        "Xs1 sense_b gb_n vcm_s vdd sg13_lv_pmos w=4u l=0.13u\n"
        "Cs0 sense_a out_p 0.04f\nCs1 out_n sense_a__2 0.03f\nCs2 sense_a out_n 0.01f\nCs3 sense_b out_p 0.02f\n",
    ))
    coupling, nets = read_netlist(netlist)
    assert senses(coupling, nets) == pytest.approx(
        {"sense_a_out_p": 0.04, "sense_a_out_n": 0.04, "sense_b_out_p": 0.02, "sense_b_out_n": 0.0}
    )
    main([str(netlist)])
    printed = capsys.readouterr().out
    assert "sense_a_out_n_ff = 0.0400" in printed
    assert "sense_b_out_n_ff = 0.0000" in printed
