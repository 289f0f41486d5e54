"""Mixed view generator."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests") / "cases" / "mixed"


def mix(schematic, extracted, output, cell="cml_adder"):
    """Run the generator from the project folder, so that the title names the inputs as given."""
    return subprocess.run(
        [sys.executable, str(ROOT / "generators" / "mixed_view.py"), "--schematic", str(schematic),
         "--extracted", str(extracted), "--cell", cell, "--output", str(output)],
        capture_output=True, text=True, cwd=ROOT,
    )


def test_matching_extraction_replaces_the_schematic_cell(tmp_path):
    print("mixed view: matching extraction")
    output = tmp_path / "mixed.spice"
    done = mix(CASES / "schematic.spice", CASES / "extracted.spice", output)
    assert done.returncode == 0, done.stderr
    assert "dropped cml_adder_slice, no longer instantiated" in done.stdout
    assert output.read_text() == (ROOT / CASES / "expected.spice").read_text()


@pytest.mark.parametrize("case, message", [
    ("extracted_renamed_port", "lacks the port out_p and has the port outp, which the schematic lacks"),
    ("extracted_swapped_ports", "port 3 of cml_adder is out_p in the schematic but out_n in the extraction"),
    ("extracted_missing_port", "the extraction of cml_adder lacks the port VSS"),
    ("absent", f"the extraction {CASES / 'absent.spice'} is missing"),
])
def test_differing_extraction_stops_the_generator(tmp_path, case, message):
    print(f"mixed view: {case}")
    output = tmp_path / "mixed.spice"
    done = mix(CASES / "schematic.spice", CASES / f"{case}.spice", output)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_instance_with_too_few_nets_stops_the_generator(tmp_path):
    print("mixed view: instance of cml_adder with five nets")
    done = mix(CASES / "schematic_short_instance.spice", CASES / "extracted.spice", tmp_path / "mixed.spice")
    assert done.returncode != 0
    assert "instance xadder of cml_adder has 5 nets, but cml_adder has 6 ports" in done.stderr


def test_missing_schematic_or_cell_stops_the_generator(tmp_path):
    print("mixed view: missing schematic and missing cell")
    done = mix(CASES / "absent.spice", CASES / "extracted.spice", tmp_path / "mixed.spice")
    assert done.returncode != 0
    assert f"the schematic {CASES / 'absent.spice'} is missing" in done.stderr
    done = mix(CASES / "schematic.spice", CASES / "extracted.spice", tmp_path / "mixed.spice", cell="cml_divider")
    assert done.returncode != 0
    assert f"{CASES / 'schematic.spice'} has no .subckt cml_divider" in done.stderr
