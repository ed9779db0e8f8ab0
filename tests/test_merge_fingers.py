# =============================================================================
# test_merge_fingers.py  Known-answer tests of the finger merge
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

REPO   = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "scripts" / "merge_fingers.py"
CASE   = REPO / "tests" / "cases" / "merge_fingers_case.spice"
TARGET = "C0 OUT VSS 1.5f"

sys.path.insert(0, str(REPO / "scripts"))

import merge_fingers  # noqa: E402


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def merged(tmp_path, text=None):
    source = CASE
    if text is not None:
        source = tmp_path / "case.spice"
        source.write_text(text)
    result = run(source, tmp_path / "merged.spice")
    assert result.returncode == 0, result.stderr
    return (tmp_path / "merged.spice").read_text().splitlines(), result.stdout


def element(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    words = found[0]
    return words, dict(word.split("=") for word in words if "=" in word)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_fingers_sum_with_the_swapped_one_turned(tmp_path):
    lines, _ = merged(tmp_path)
    words, values = element(lines, "X0")
    assert words[1:6] == ["OUT", "IN", "VSS", "VSS", "sg13_hv_nmos"]
    assert values["w"] == "30u"
    assert values["l"] == "1u"
    assert values["ng"] == "3"
    assert values["ad"] == "11p"
    assert values["as"] == "4p"
    assert values["pd"] == "40u"
    assert values["ps"] == "17u"
    assert values["pre_layout"] == "0"
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)


def test_orientation_follows_the_first_finger(tmp_path):
    text = CASE.read_text().splitlines()
    first, swapped = text.index(next(line for line in text if line.startswith("X0 "))), \
        text.index(next(line for line in text if line.startswith("X1 ")))
    text[first], text[swapped] = text[swapped], text[first]
    lines, _ = merged(tmp_path, "\n".join(text) + "\n")
    words, values = element(lines, "X1")
    assert words[1:4] == ["VSS", "IN", "OUT"]
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == ("4p", "11p", "17u", "40u")


def test_other_length_stays_apart(tmp_path):
    lines, _ = merged(tmp_path)
    words, values = element(lines, "X3")
    assert words[1:4] == ["OUT", "IN", "VSS"]
    assert (values["w"], values["l"], values["ng"]) == ("10u", "2u", "1")


def test_shorted_dummies_dropped_and_a_gated_one_kept(tmp_path):
    lines, stdout = merged(tmp_path)
    assert not any(line.startswith(("X4 ", "X5 ")) for line in lines)
    words, _ = element(lines, "X6")
    assert words[1:4] == ["mid", "IN", "mid"]
    assert "8 MOS to 4, 2 shorted dummies dropped, 3 capacitors kept" in stdout


def test_continued_mos_read_whole(tmp_path):
    lines, _ = merged(tmp_path)
    _, values = element(lines, "X7")
    assert (values["w"], values["l"], values["ad"], values["ng"]) == ("20u", "1u", "4p", "1")


def test_other_elements_unchanged(tmp_path):
    lines, _ = merged(tmp_path)
    for kept in ("X8 OUT mid cap_cmim l=10u w=10u", "X9 mid OUT IN rppd l=1.6u w=1u",
                 "C0 OUT VSS 1.5f", "C1 IN mid 2.25e-16", "Rfloat0 mid 0 1e15",
                 ".subckt ilosa_case VDDA VSS IN OUT", ".ends ilosa_case"):
        assert lines.count(kept) == 1, kept


def test_numbers():
    assert merge_fingers.number("3.8p") == pytest.approx(3.8e-12)
    assert merge_fingers.number("0.35743n") == pytest.approx(3.5743e-10)
    assert merge_fingers.number("2.25e-16") == pytest.approx(2.25e-16)
    assert merge_fingers.number("1meg") == pytest.approx(1e6)
    with pytest.raises(merge_fingers.Unreadable):
        merge_fingers.number("20um")


# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------

GARBLED = {
    "short MOS":         "X0 OUT IN VSS sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=1u\n",
    "bad width":         "X0 OUT IN VSS VSS sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=1x0u l=1u\n",
    "no junctions":      "X0 OUT IN VSS VSS sg13_hv_nmos w=10u l=1u\n",
    "multiplied MOS":    "X0 OUT IN VSS VSS sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=1u m=2\n",
    "stray word":        "X0 OUT IN VSS VSS sg13_hv_nmos ad=2p pd=10u 7 as=1p ps=5u w=10u l=1u\n",
    "capacitor value":   "C0 OUT VSS 1.5q\n",
    "unknown element":   "V0 OUT VSS 1\n",
    "nested subckt":     ".subckt inner A B\n",
}


@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_line_fails(tmp_path, garble):
    text = CASE.read_text()
    position = text.splitlines().index(TARGET) + 1
    source = tmp_path / "case.spice"
    source.write_text(text.replace(TARGET + "\n", garble))
    result = run(source, tmp_path / "merged.spice")
    assert result.returncode != 0
    assert f"merge_fingers: {source}: line {position}:" in result.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_truncated_file_fails(tmp_path):
    source = tmp_path / "case.spice"
    source.write_text(CASE.read_text().replace(".ends ilosa_case\n", ""))
    result = run(source, tmp_path / "merged.spice")
    assert result.returncode != 0
    assert "no complete .subckt" in result.stderr


def test_leading_continuation_fails(tmp_path):
    source = tmp_path / "case.spice"
    source.write_text("+ w=10u\n" + CASE.read_text())
    result = run(source, tmp_path / "merged.spice")
    assert result.returncode != 0
    assert "continuation" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "nothing.spice", tmp_path / "merged.spice")
    assert result.returncode != 0
    assert "nothing.spice" in result.stderr and "cannot read" in result.stderr
    assert not (tmp_path / "merged.spice").exists()
