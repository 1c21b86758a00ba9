from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def instances(path, subcircuit):
    lines = Path(path).read_text().splitlines()
    start = lines.index(next(line for line in lines if line.lower().startswith(f".subckt {subcircuit}")))
    end = lines.index(next(line for line in lines[start:] if line.lower().startswith(".ends")))
    return lines[start], [line for line in lines[start + 1:end] if line.lower().startswith("x")]


def test_benches_assemble_ensil_amp_as_its_schematic_does():
    header, schematic = instances(ROOT / "spice/ensil_amp.spice", "ensil_amp")
    bench_header, bench = instances(ROOT / "benches/ensil_amp_lines.spice", "ensil_amp")
    assert bench_header == header
    loads = [line for line in bench if line.split()[-2] == "cparasitic"]
    assert [line for line in bench if line not in loads] == schematic
    assert {line.split()[1] for line in loads} == {"IBC", "IBO"}


def test_ensil_amp_schematic_holds_no_ideal_element():
    text = (ROOT / "spice/ensil_amp.spice").read_text().lower()
    assert "cparasitic" not in text and ".include" not in text
