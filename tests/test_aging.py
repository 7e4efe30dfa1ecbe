"""Aged netlist generator tests."""

import re
from pathlib import Path

import pytest

from zamsense import aging, search

CASES = Path(__file__).parent / "cases" / "aging"
PAIR = CASES / "pair.spice"
SENSE_AMPLIFIER = Path(__file__).resolve().parents[1] / "build" / "cells" / "zam_sa.spice"


def sources(text):
    """The aging sources of an aged netlist: {device: (positive node, negative node, volts)}."""
    found = {}
    for name, positive, negative, volts in re.findall(r"(?im)^VBTI_(\S+)\s+(\S+)\s+(\S+)\s+DC\s+(\S+)$", text):
        found[name.lower()] = (positive.lower(), negative.lower(), float(volts))
    return found


def aged_text(duty_file):
    return aging.aged_subckt(aging.read_subckt(PAIR, "zam_pair"), aging.read_duty(CASES / duty_file))


def test_half_duty_gives_15_mv():
    print("aging the pair at duty 0.5")
    found = sources(aged_text("pair_half.duty"))
    assert set(found) == {"xmn", "xmp"}
    for name, (_, _, volts) in found.items():
        assert volts == pytest.approx(0.015, abs=1e-9), name


def test_shift_directions_in_netlist():
    print("checking source polarity")
    text = aged_text("pair_half.duty")
    subckt = re.search(r"(?ims)^\.subckt zam_pair_aged .*?^\.ends", text)[0]
    found = sources(text)
    # inner gate = outer gate - shift for the NMOS: the source runs from the outer gate to the inner one
    outer, inner, _ = found["xmn"]
    assert outer == "g" and inner.startswith("bti_")
    assert re.search(rf"(?im)^XMN\s+DN\s+{re.escape(inner)}\s+VSS\s+VSS\s", subckt)
    # inner gate = outer gate + shift for the PMOS
    inner, outer, _ = found["xmp"]
    assert outer == "g" and inner.startswith("bti_")
    assert re.search(rf"(?im)^xmp\s+dp\s+{re.escape(inner)}\s+vdd\s+vdd\s", subckt)


def test_zero_duty_gives_no_shift(tmp_path):
    print("aging the pair at duty 0")
    (tmp_path / "zero.duty").write_text("XMN nmos 0\nxmp pmos 0.0\n")
    found = sources(aging.aged_subckt(aging.read_subckt(PAIR, "zam_pair"), aging.read_duty(tmp_path / "zero.duty")))
    assert all(volts == 0 for _, _, volts in found.values())


def test_shift_scales_with_duty():
    print("checking 30 mV at full stress")
    assert aging.shift_volts(1.0) == pytest.approx(0.030)
    assert aging.shift_volts(0.5) == pytest.approx(0.015)
    found = sources(aged_text("pair_full.duty"))
    assert found["xmn"][2] == pytest.approx(0.030) and found["xmp"][2] == pytest.approx(0.030)


def test_aged_devices_are_weaker(tmp_path):
    """Each aged device carries the current of its fresh twin with the gate moved by the shift, against it."""
    print("simulating fresh and aged devices")
    aging.write_aged(PAIR, CASES / "pair_full.duty", tmp_path / "pair_aged.spice", "zam_pair")
    header = search.standalone_header(tmp_path, "tt", 27, 1.8)
    deck = f"""* fresh and aged pair
.include "{header}"
.include "{PAIR}"
.include "{tmp_path / 'pair_aged.spice'}"
VDD vdd 0 1.8
VG g 0 0.9
VGN gn 0 0.87
VGP gp 0 0.93
VDN dn 0 0.9
VDP dp 0 0.9
VDNA dna 0 0.9
VDPA dpa 0 0.9
VDNS dns 0 0.9
VDPS dps 0 0.9
XFRESH dn dp g vdd 0 zam_pair
XAGED dna dpa g vdd 0 zam_pair_aged
XSHIFTEDN dns 0 gn vdd 0 zam_pair
XSHIFTEDP 0 dps gp vdd 0 zam_pair
.control
op
echo pair_currents $&i(vdn) $&i(vdna) $&i(vdns) $&i(vdp) $&i(vdpa) $&i(vdps)
.endc
.end
"""
    log = search.run_ngspice(deck, tmp_path, "pair")
    line = re.search(r"(?m)^pair_currents (.*)$", log)
    assert line, "no currents in the log"
    fresh_nmos, aged_nmos, shifted_nmos, fresh_pmos, aged_pmos, shifted_pmos = (abs(float(word)) for word in line[1].split())
    print(f"nmos {fresh_nmos:.4g} -> {aged_nmos:.4g} A, pmos {fresh_pmos:.4g} -> {aged_pmos:.4g} A")
    assert aged_nmos < 0.97 * fresh_nmos
    assert aged_pmos < 0.97 * fresh_pmos
    assert aged_nmos == pytest.approx(shifted_nmos, rel=1e-3)
    assert aged_pmos == pytest.approx(shifted_pmos, rel=1e-3)


def test_lower_case_and_continuations_are_read():
    print("reading an xschem-style netlist")
    subckt = aging.read_subckt(PAIR, "ZAM_PAIR")
    assert subckt.ports == ["DN", "DP", "G", "VDD", "VSS"]
    kinds = {device.name: (device.kind, device.gate, device.source) for device in subckt.devices}
    assert kinds == {"XMN": ("nmos", "G", "VSS"), "xmp": ("pmos", "g", "vdd")}
    assert "mult=1" in subckt.devices[0].rest and any(word.startswith("nrs=") for word in subckt.devices[0].rest)


def test_sense_amplifier_netlist_is_read():
    print("reading zam_sa")
    subckt = aging.read_subckt(SENSE_AMPLIFIER)
    assert [port.upper() for port in subckt.ports] == ["BL", "BLB", "SAE", "Q", "QB", "VDDP", "VSS"]
    assert {"outn", "outp"} <= {net.lower() for net in subckt.nets()}
    assert {device.kind for device in subckt.devices} == {"nmos", "pmos"}


def test_renamed_device_needs_no_change(tmp_path):
    print("aging a renamed device")
    text = PAIR.read_text().replace("XMN", "XM17")
    (tmp_path / "renamed.spice").write_text(text)
    (tmp_path / "renamed.duty").write_text("XM17 nmos 0.25\nxmp pmos 0.75\n")
    aging.write_aged(tmp_path / "renamed.spice", tmp_path / "renamed.duty", tmp_path / "aged.spice", "zam_pair")
    found = sources((tmp_path / "aged.spice").read_text())
    assert found["xm17"][2] == pytest.approx(0.0075) and found["xmp"][2] == pytest.approx(0.0225)


@pytest.mark.parametrize("duty_file, message", [
    ("missing_device.duty", "lacks xmp"),
    ("bad_number.duty", "'half' is not a number"),
    ("out_of_range.duty", "outside 0 to 1"),
    ("negative.duty", "outside 0 to 1"),
    ("not_a_number.duty", "not a finite number"),
    ("unknown_type.duty", "unknown type 'nfet'"),
    ("wrong_type.duty", "calls XMN pmos"),
    ("extra_device.duty", "no device XMGONE"),
    ("short_line.duty", "expected 'device type duty'"),
    ("duplicate.duty", "listed twice"),
    ("empty.duty", "lists no device"),
    ("absent.duty", "is missing"),
])
def test_bad_duty_file_fails(duty_file, message, tmp_path):
    print(f"aging with {duty_file}")
    with pytest.raises(aging.NetlistError, match=re.escape(message)):
        aging.write_aged(PAIR, CASES / duty_file, tmp_path / "aged.spice", "zam_pair")
    assert not (tmp_path / "aged.spice").exists()


def test_bad_netlist_fails(tmp_path):
    print("aging broken netlists")
    with pytest.raises(aging.NetlistError, match="no .subckt zam_sa"):
        aging.read_subckt(PAIR)
    with pytest.raises(aging.NetlistError, match="is missing"):
        aging.read_subckt(tmp_path / "absent.spice")
    (tmp_path / "open.spice").write_text(PAIR.read_text().replace(".ends", ""))
    with pytest.raises(aging.NetlistError, match="no .ends"):
        aging.read_subckt(tmp_path / "open.spice", "zam_pair")
    (tmp_path / "nested.spice").write_text(PAIR.read_text().replace(".ends", "XINV G GB VDD VSS zam_inverter\n.ends"))
    with pytest.raises(aging.NetlistError, match="flatten"):
        aging.read_subckt(tmp_path / "nested.spice", "zam_pair")
