from pathlib import Path

import pytest

from chroma_span import MeasurementError
from chroma_span.ground_return import measure

CASE = Path(__file__).parent / "cases" / "ground_rc.spice"


def write(tmp_path, text, name="rc.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    return write(tmp_path, text.replace(old, new))


# vss1.n1 reaches the pin through two 0.1 ohm resistors in parallel
def test_known_answer():
    figures = measure(CASE)
    assert figures["rs1_return_ohm"] == pytest.approx(0.35)
    assert figures["rs2_return_ohm"] == pytest.approx(0.4)
    assert figures["replica1_return_ohm"] == pytest.approx(1.2)
    assert figures["replica2_return_ohm"] == pytest.approx(0.55)
    assert figures["ground_return_ohm"] == pytest.approx(1.2)
    assert figures["ground_return_terminal_ohm"] == pytest.approx(1.7)


def test_head_with_two_resistors_is_its_own_start(tmp_path):
    # a second path from the terminal leaves no lumped head resistor to step over
    figures = measure(variant(tmp_path, "R13 vss2.t1 vss2.h1 0.5\n", "R13 vss2.t1 vss2.h1 0.5\nR16 vss2.t1 vss2 4.6\n"))
    assert figures["rs2_return_ohm"] == pytest.approx(0.9 * 4.6 / 5.5)


def test_worst_on_a_degeneration_leg(tmp_path):
    figures = measure(variant(tmp_path, "R2 vss1.h2 vss1.n1 0.3", "R2 vss1.h2 vss1.n1 3.0"))
    assert figures["rs1_return_ohm"] == pytest.approx(3.05)
    assert figures["ground_return_ohm"] == pytest.approx(3.05)


def test_worst_on_the_second_replica(tmp_path):
    figures = measure(variant(tmp_path, "R6 vss1.h3 vss1 1.2", "R6 vss1.h3 vss1 0.1"))
    assert figures["replica1_return_ohm"] == pytest.approx(0.1)
    assert figures["ground_return_ohm"] == pytest.approx(0.55)


def test_node_cut_off_from_the_pin(tmp_path):
    path = variant(tmp_path, "R5 vss2.h1 vss2 0.4\n", "R5 vss2.h1 vss2.n7 0.4\nR9 vss2 vss2.n8 0.1\n")
    with pytest.raises(MeasurementError, match="no resistive path"):
        measure(path)


def test_pin_without_its_bare_name(tmp_path):
    text = CASE.read_text().replace("R5 vss2.h1 vss2 0.4", "R5 vss2.h1 vss2.n2 0.4")
    with pytest.raises(MeasurementError, match="not in the resistor network"):
        measure(write(tmp_path, text))


def test_garbled_value(tmp_path):
    with pytest.raises(MeasurementError, match="not a number"):
        measure(variant(tmp_path, "R3 vss1.n1 vss1 0.1", "R3 vss1.n1 vss1 0.1x"))


def test_unexpected_line_fails(tmp_path):
    # an inductor has no place in a resistance netlist, and a skipped line could hide metal
    with pytest.raises(MeasurementError, match="line 28: unexpected line 'L1 vss1.n1 vss1 1n'"):
        measure(variant(tmp_path, "C1 vss1 vss2 1f\n", "C1 vss1 vss2 1f\nL1 vss1.n1 vss1 1n\n"))


def test_resistor_between_two_nets_is_in_neither_network(tmp_path):
    # R9 joins vss1.n1 to vss2.h1, so it belongs to neither ground's own network, and the
    # figures stay those of test_known_answer
    figures = measure(variant(tmp_path, "R8 s1.t0 s1 0.01\n", "R8 s1.t0 s1 0.01\nR9 vss1.n1 vss2.h1 0.7\n"))
    assert figures["rs1_return_ohm"] == pytest.approx(0.35)
    assert figures["rs2_return_ohm"] == pytest.approx(0.4)
    assert figures["replica1_return_ohm"] == pytest.approx(1.2)
    assert figures["replica2_return_ohm"] == pytest.approx(0.55)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        measure(tmp_path / "none.spice")


def test_missing_replica(tmp_path):
    with pytest.raises(MeasurementError, match="1 diode-connected replicas"):
        measure(variant(tmp_path, "X6 rep2 rep2 rsrc2", "X6 rep2 gate2 rsrc2"))


@pytest.mark.parametrize("dummy", ["X12 rsrc1 rsrc1 rep1", "X12 rep1 rsrc1 rsrc1"])
def test_off_dummy_is_not_a_replica(tmp_path, dummy):
    # an end dummy from replica 1's drain to its source, gate on the source, in either order
    line = f"{dummy} vss1 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15\n"
    figures = measure(variant(tmp_path, "R11 vss1.t1", line + "R11 vss1.t1"))
    assert figures["replica1_return_ohm"] == pytest.approx(1.2)
    assert figures["replica2_return_ohm"] == pytest.approx(0.55)


def test_replica_with_its_gate_on_the_second_terminal(tmp_path):
    figures = measure(variant(tmp_path, "X6 rep2 rep2 rsrc2", "X6 rsrc2 rep2 rep2"))
    assert figures["replica2_return_ohm"] == pytest.approx(0.55)


def test_missing_legs(tmp_path):
    with pytest.raises(MeasurementError, match="rs2 legs are missing"):
        measure(variant(tmp_path, "X3 s2 vss2.t1", "X3 s3 vss2.t1"))


def test_judged_netlist_of_the_same_core(tmp_path):
    judged = write(tmp_path, CASE.read_text().replace(".t1 ", " ").replace(".t2 ", " "), "judged.spice")
    assert measure(CASE, judged)["ground_return_ohm"] == pytest.approx(1.2)


def test_judged_netlist_of_another_core(tmp_path):
    judged = write(tmp_path, CASE.read_text().replace("X3 s2 vss2.t1 vss1 sky130_fd_pr__res_high_po w=30.16",
                                                      "X3 s2 vss2.t1 vss1 sky130_fd_pr__res_high_po w=15.08"),
                   "judged.spice")
    with pytest.raises(MeasurementError, match="not the same core"):
        measure(CASE, judged)


def sg13_case(tmp_path):
    # the same network as SG13G2's extraction writes it, sizes in metres with scale suffixes
    text = CASE.read_text().replace("sky130_fd_pr__res_high_po", "rppd").replace("sky130_fd_pr__nfet_01v8", "sg13_lv_nmos")
    text = text.replace("sky130_fd_pr__cap_mim_m3_1 l=27 w=27", "cap_cmim l=27u w=27u")
    text = text.replace("l=0.15", "l=0.13u").replace("l=0.51", "l=0.5u").replace("l=1\n", "l=1u\n")
    text = text.replace("ad=0.3 pd=2 as=0.3 ps=2", "ad=0.3p pd=2u as=0.3p ps=2u")
    return write(tmp_path, text)


def test_sg13_known_answer(tmp_path):
    from chroma_span.ground_return import KITS

    figures = measure(sg13_case(tmp_path), kit=KITS["ihp-sg13g2"])
    assert figures["rs1_return_ohm"] == pytest.approx(0.35)
    assert figures["replica1_return_ohm"] == pytest.approx(1.2)
    assert figures["replica2_return_ohm"] == pytest.approx(0.55)
    assert figures["ground_return_ohm"] == pytest.approx(1.2)


def test_sg13_netlist_read_as_sky130_fails(tmp_path):
    # neither rppd nor sg13_lv_nmos is a sky130 device, so no leg or replica is found
    with pytest.raises(MeasurementError, match="legs are missing"):
        measure(sg13_case(tmp_path))


def test_scale_suffixes():
    from chroma_span.ground_return import spice_number

    assert spice_number("0.13u", "here") == pytest.approx(1.3e-7)
    assert spice_number("2meg", "here") == pytest.approx(2e6)
    assert spice_number("0.68p", "here") == pytest.approx(6.8e-13)
    assert spice_number("15", "here") == 15
    with pytest.raises(MeasurementError):
        spice_number("u", "here")
    with pytest.raises(MeasurementError):
        spice_number("1.2x", "here")


def test_head_joined_straight_to_the_pin_fails(tmp_path):
    # with the head's lumped resistor landing on the pin node itself, no metal is left to measure
    path = variant(tmp_path, "R13 vss2.t1 vss2.h1 0.5\n", "R13 vss2.t1 vss2 0.5\n")
    with pytest.raises(MeasurementError, match="head resistor alone"):
        measure(path)


SOURCE_CASE = Path(__file__).parent / "cases" / "source_rc.spice"
DEGENERATION = {"m1": 10.0, "m2": 5.0, "replica1": 200.0, "replica2": 100.0}


def stub_degeneration(legs):
    assert sorted(legs) == sorted(DEGENERATION)
    return {label: DEGENERATION[label] for label in legs}


def source_variant(tmp_path, old, new, name="source_rc.spice"):
    text = SOURCE_CASE.read_text()
    assert old in text
    return write(tmp_path, text.replace(old, new), name)


def sources(kit_netlist, metal_netlist=None):
    from chroma_span.ground_return import read_netlist, source_figures

    return source_figures(read_netlist(kit_netlist), read_netlist(metal_netlist or kit_netlist),
                          degeneration=stub_degeneration)


# M1's two stripes (2 ohm each) meet 0.1 ohm above two 0.2 ohm head branches. Its dummy and
# a finger with its gate on s1 sit 0.05 ohm from the meeting point and must not count.
def test_source_metal_known_answer():
    figures = sources(SOURCE_CASE)
    assert figures["m1_source_metal_ohm"] == pytest.approx(1.2)
    assert figures["m2_source_metal_ohm"] == pytest.approx(3.4)
    assert figures["replica1_source_metal_ohm"] == pytest.approx(5.0)
    assert figures["replica2_source_metal_ohm"] == pytest.approx(3.0)
    assert figures["m1_source_metal_percent"] == pytest.approx(12.0)
    assert figures["m2_source_metal_percent"] == pytest.approx(68.0)
    assert figures["replica2_source_metal_percent"] == pytest.approx(3.0)
    assert figures["source_metal_percent"] == pytest.approx(68.0)
    assert figures["m1_degeneration_ohm"] == 10.0


def test_source_metal_from_the_contact_free_extraction(tmp_path):
    metal = source_variant(tmp_path, "R3 s1.n1 s1.n3 2.0\nR4 s1.n2 s1.n3 2.0\n",
                           "R3 s1.n1 s1.n3 0.2\nR4 s1.n2 s1.n3 0.2\n", "metal.spice")
    figures = sources(SOURCE_CASE, metal)
    assert figures["m1_source_metal_ohm"] == pytest.approx(0.3)
    assert figures["m1_source_with_contacts_ohm"] == pytest.approx(1.2)
    assert figures["source_with_contacts_percent"] == pytest.approx(68.0)


def test_source_metal_through_measure():
    figures = measure(SOURCE_CASE, sources=SOURCE_CASE, degeneration=stub_degeneration)
    assert figures["ground_return_ohm"] == pytest.approx(0.4)
    assert figures["source_metal_percent"] == pytest.approx(68.0)


def test_missing_source_terminal(tmp_path):
    with pytest.raises(MeasurementError, match="terminal s1.t2 is not in the resistor network of s1"):
        sources(source_variant(tmp_path, "R2 s1.t2 s1.n2 9.9\n", ""))


def test_missing_rf_device(tmp_path):
    text = SOURCE_CASE.read_text().replace("X7 s2.t1 g2", "X7 s3.t1 g2").replace("X8 casc g2 s2.t2", "X8 casc g2 s3.t2")
    with pytest.raises(MeasurementError, match="no conducting finger has its source on s2: m2 is missing"):
        sources(write(tmp_path, text, "no_m2.spice"))


def test_missing_degeneration_resistor(tmp_path):
    with pytest.raises(MeasurementError, match="the degeneration of m2 is missing"):
        sources(source_variant(tmp_path, "X9 s2.t3 vss2.t1", "X9 s3.t3 vss2.t1"))


def test_metal_netlist_of_another_core(tmp_path):
    # replica 2's source net, its resistor and its metal all under another name
    text = SOURCE_CASE.read_text().replace("rsrc2", "rsrc3")
    metal = write(tmp_path, text, "metal.spice")
    with pytest.raises(MeasurementError, match="name the replica sources differently"):
        sources(SOURCE_CASE, metal)


def test_source_and_head_on_one_node(tmp_path):
    path = source_variant(tmp_path, "R21 rsrc1.t2 rsrc1.h1 5.3", "R21 rsrc1.t2 rsrc1.n1 5.3")
    with pytest.raises(MeasurementError, match="share a node"):
        sources(path)


def test_sources_option_needs_the_metal_netlist(capsys):
    from chroma_span.ground_return import main

    assert main(["--netlist", str(SOURCE_CASE), "--sources"]) == 1
    assert "needs --source-netlist" in capsys.readouterr().err
    assert main(["--netlist", str(SOURCE_CASE), "--sources", "--kit", "ihp-sg13g2"]) == 1
    assert "no Magic tech file or models for ihp-sg13g2" in capsys.readouterr().err


def test_contact_free_tech(tmp_path):
    from chroma_span.ground_return import contact_free_tech

    tech = write(tmp_path, "extract\n style ngspice\n contact ndc,nsc\t\t185000\n contact mcon\t9300\nend\n", "kit.tech")
    text = contact_free_tech(tech)
    assert " contact ndc,nsc\t\t0\n" in text
    assert " contact mcon\t9300\n" in text
    with pytest.raises(MeasurementError, match="no 'contact ndc' line"):
        contact_free_tech(write(tmp_path, "extract\n contact mcon 9300\nend\n", "other.tech"))


def test_degeneration_without_the_kit_library(tmp_path, monkeypatch):
    from chroma_span.ground_return import kit_degeneration, read_netlist

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    _, devices = read_netlist(SOURCE_CASE)
    with pytest.raises(MeasurementError, match="sky130.lib.spice is missing"):
        kit_degeneration({"m1": [devices[4], devices[5]]}, work=tmp_path)


# the kit's head and body terms at tt, against 9.8 and 190 ohm in the schematic's notes
def test_degeneration_from_the_kit(tmp_path):
    from chroma_span.ground_return import kit_degeneration, read_netlist

    _, devices = read_netlist(SOURCE_CASE)
    values = kit_degeneration({"m1": [devices[4], devices[5]], "replica1": [devices[10]]}, work=tmp_path)
    assert values["m1"] == pytest.approx(9.69, rel=0.01)
    assert values["replica1"] == pytest.approx(188.5, rel=0.01)
