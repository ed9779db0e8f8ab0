# =============================================================================
# test_noise_budget.py  Noise split and input referral on known networks
# =============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))

import noise_budget as nb  # noqa: E402

CASES = REPO / "tests" / "cases"
KB    = 1.380649e-23
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# -----------------------------------------------------------------------------
# Known network
# -----------------------------------------------------------------------------

def run_rc(folder: Path, deck: str) -> None:
    """Run the RC case of tests/cases in folder, with the kit's models if present."""
    text = (CASES / deck).read_text()
    (folder / deck).write_text(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "noise_rc.raw").is_file():
        raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])


@needs_ngspice
def test_rc_gives_kt_over_c_split_between_its_resistors(tmp_path):
    # Two 1 kohm resistors in series charge 1 pF at 27 C, so each gives
    # half of kT/C. One sits in the opamp instance of INT1, one outside.
    run_rc(tmp_path, "noise_rc.sp")
    devices = nb.source_powers(nb.read_integrated(tmp_path / "noise_rc.raw"))
    listing = nb.read_listing(tmp_path / "listing.txt")
    groups = nb.group_powers(devices, listing)
    ktc = KB * 300.15 / 1e-12
    assert groups["ota1"] == pytest.approx(ktc / 2, rel=0.01)
    assert groups["passive"] == pytest.approx(ktc / 2, rel=0.01)
    assert groups["ota2"] == 0 and groups["ota3"] == 0


@needs_ngspice
def test_unequal_resistors_split_in_proportion(tmp_path):
    # 3 kohm in the opamp and 1 kohm outside give 3/4 and 1/4 of kT/C.
    text = (CASES / "noise_rc.sp").read_text().replace("rop a b 1k", "rop a b 3k")
    assert "rop a b 3k" in text
    (tmp_path / "noise_rc_unequal.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "noise_rc_unequal.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    devices = nb.source_powers(nb.read_integrated(tmp_path / "noise_rc.raw"))
    groups = nb.group_powers(devices, nb.read_listing(tmp_path / "listing.txt"))
    assert groups["ota1"] / groups["passive"] == pytest.approx(3.0, rel=0.01)


# -----------------------------------------------------------------------------
# Grouping rules
# -----------------------------------------------------------------------------

def test_schematic_opamp_instance_and_drawn_nets():
    assert nb.group_of("n.xint2.xamp.xm1.nsg13_hv_pmos", ["xint2.xamp.x1"]) == "ota2"
    assert nb.group_of("n.xint3.xamp.xrz1.nr1", ["xint3.xamp.x1"]) == "ota3"
    assert nb.group_of("n.xint1.x3.nsg13_hv_nmos", ["x1p", "xint1.xamp_x1", "0", "0"]) == "ota1"
    assert nb.group_of("n.xint1.x43.nsg13_hv_pmos", ["refp", "ypb", "xint1.bsp", "vdda"]) == "passive"
    assert nb.group_of("n.xint2.xmtsp.nsg13_hv_nmos", ["xint2.topp", "p2", "xint2.sumn", "0"]) == "passive"
    assert nb.group_of("rrefp", ["refps", "refp"]) == "passive"


def test_device_missing_from_listing_fails():
    with pytest.raises(nb.NoiseError):
        nb.group_powers({"rmissing": 1e-9}, {"rother": ["a", "b"]})


# -----------------------------------------------------------------------------
# Referral
# -----------------------------------------------------------------------------

def in_band_mean(power: int, osr: int = 16, points: int = 200001) -> float:
    """Mean of |1 - exp(-jw)|^(2 power) over 0 to pi/osr, by the midpoint rule."""
    total = 0.0
    for k in range(points):
        w = (k + 0.5) * math.pi / osr / points
        total += (2 - 2 * math.cos(w)) ** power
    return total / points


def sampled_only(quantity: str, phase: str, group: str, power: float) -> dict:
    sampled = {(q, p): {g: 0.0 for g in nb.GROUPS} for q in nb.QUANTITIES for p in nb.PHASES}
    sampled[(quantity, phase)][group] = power
    return sampled


def test_shaping_weights_against_numeric_means():
    first, second = nb.shaping_weights(16)
    assert first == pytest.approx(in_band_mean(1), rel=1e-6)
    assert second == pytest.approx(in_band_mean(2), rel=1e-6)


def test_int1_is_divided_by_osr_alone():
    referred = nb.input_referred(sampled_only("n1", "phi2", "ota1", 16e-9))
    assert referred["ota1"] == pytest.approx(1e-9, rel=1e-12)
    assert referred["passive"] == 0


def test_int2_and_int3_carry_their_gains_and_shaping():
    referred = nb.input_referred(sampled_only("n2", "phi1", "passive", 16e-9))
    assert referred["passive"] == pytest.approx(25 * in_band_mean(1) * 1e-9, rel=1e-6)
    referred = nb.input_referred(sampled_only("n3", "phi2", "ota3", 16e-9))
    assert referred["ota3"] == pytest.approx(256 * in_band_mean(2) * 1e-9, rel=1e-6)


def test_both_phases_add():
    sampled = sampled_only("n1", "phi1", "passive", 16e-9)
    sampled[("n1", "phi2")]["passive"] = 48e-9
    assert nb.input_referred(sampled)["passive"] == pytest.approx(4e-9, rel=1e-12)


def test_missing_quantity_fails():
    sampled = sampled_only("n1", "phi1", "passive", 1e-9)
    del sampled[("n3", "phi2")]
    with pytest.raises(nb.NoiseError):
        nb.input_referred(sampled)


# -----------------------------------------------------------------------------
# Broken inputs
# -----------------------------------------------------------------------------

RAW = """Title: case
Date: none
Plotname: Integrated Noise
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{variables}
Values:
{values}
"""


def write_raw(path: Path, vectors) -> None:
    variables = "\n".join(f"\t{k}\tv({name})\tvoltage" for k, (name, _) in enumerate(vectors))
    values = "\n".join((" 0" if k == 0 else "") + f"\t{value}" for k, (_, value) in enumerate(vectors))
    path.write_text(RAW.format(count=len(vectors), variables=variables, values=values))


def test_sources_that_do_not_add_to_the_total_fail(tmp_path):
    # 3e-5 and 4e-5 add to 5e-5, not 6e-5
    write_raw(tmp_path / "bad.raw", [("onoise_total", 6e-5), ("onoise_total_ra", 1.0),
                                     ("onoise_total_ra_thermal", 3e-5),
                                     ("onoise_total_rb", 1.0), ("onoise_total_rb_thermal", 4e-5)])
    with pytest.raises(nb.NoiseError):
        nb.source_powers(nb.read_integrated(tmp_path / "bad.raw"))


def test_device_totals_are_ignored_and_names_with_spaces_read(tmp_path):
    # the device entry is garbage, as ngspice writes it for OSDI devices
    write_raw(tmp_path / "ok.raw", [("onoise_total", 5e-5), ("onoise_total_n.xr.nr1", 7.0),
                                    ("onoise_total_n.xr.nr1_body thermal noise", 3e-5),
                                    ("onoise_total_n.xr.nr1_end 1 shot noise", 4e-5)])
    devices = nb.source_powers(nb.read_integrated(tmp_path / "ok.raw"))
    assert devices == {"n.xr.nr1": pytest.approx(25e-10, rel=1e-12)}


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(nb.NoiseError):
        nb.read_integrated(tmp_path / "none.raw")
    (tmp_path / "garbled.raw").write_text("No. Variables: 2\nNo. Points: 1\nVariables:\n"
                                          "\t0\tv(onoise_total)\tvoltage\n\t1\tv(x)\tvoltage\n"
                                          "Values:\n 0\t1e-5\n\tnan?\n")
    with pytest.raises(nb.NoiseError):
        nb.read_integrated(tmp_path / "garbled.raw")
    (tmp_path / "short.raw").write_text("No. Variables: 2\nNo. Points: 1\nVariables:\n"
                                        "\t0\tv(onoise_total)\tvoltage\n\t1\tv(x)\tvoltage\n"
                                        "Values:\n 0\t1e-5\n")
    with pytest.raises(nb.NoiseError):
        nb.read_integrated(tmp_path / "short.raw")
    with pytest.raises(nb.NoiseError):
        nb.read_listing(tmp_path / "none.txt")


def test_main_fails_on_an_empty_folder(tmp_path):
    assert nb.main([str(tmp_path)]) != 0


def test_kt_over_c_figure_must_be_printed_once(tmp_path):
    (tmp_path / "run.log").write_text("ktc_uv = 22.5\nktc_uv = 22.6\n")
    with pytest.raises(nb.NoiseError):
        nb.figure_from_log(tmp_path / "run.log", "ktc_uv")
    (tmp_path / "run.log").write_text("temp_c = 105\n")
    with pytest.raises(nb.NoiseError):
        nb.figure_from_log(tmp_path / "run.log", "ktc_uv")
