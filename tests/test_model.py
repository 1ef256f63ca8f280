import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
SOURCES = [ROOT / "model" / "rotor.sv", ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "tb_frequency.sv"]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("model")
    compiled = folder / "tb_frequency.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, SOURCES)], check=True, cwd=folder)
    return compiled


def run(image, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=image.parent,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


# 10 nH against 4 pF is 2.5 GHz without loss; 20 ohm slows the wave by sqrt(1 - r^2 c / (pi^2 l))
KNOWN_GHZ = 2.5 * math.sqrt(1 - 20.0**2 * 4e-12 / (math.pi**2 * 10e-9))


def test_known_frequency(image):
    status, output = run(image, f"+params={CASES / 'known_2g5.params'}")
    assert status == 0, output
    assert KNOWN_GHZ == pytest.approx(2.47966, rel=1e-5)
    assert figures(output)["freq_ghz"] == pytest.approx(KNOWN_GHZ, rel=1e-3)


def test_known_ready_time(image):
    # sigma = (30 - 8) mS / (2 * 4 pF) = 2.75 per ns, so the envelope passes 20 mV at the 12th quarter
    # period (28 mV, the 8th gives 9 mV). r0 first rises 1.0 + 12 quarters + 0.3 ns after en. The
    # prescaler counts rising edges of r0, so ready comes on the 44th, 43 periods after the first.
    period = 1 / KNOWN_GHZ
    status, output = run(image, f"+params={CASES / 'known_2g5.params'}")
    assert status == 0, output
    assert figures(output)["ready_ns"] == pytest.approx(1.0 + 3 * period + 0.3 + 43 * period, abs=0.01)


def test_typical_case(image):
    status, output = run(image, f"+params={CASES / 'tt.params'}")
    assert status == 0, output
    printed = figures(output)
    assert 2.9 < printed["freq_ghz"] < 3.2
    assert 5.0 < printed["ready_ns"] < 40.0


def test_line_past_any_travelling_wave_stops_the_run(image):
    status, output = run(image, f"+params={CASES / 'too_lossy.params'}")
    assert status != 0
    assert "no travelling wave" in output
    assert "freq_ghz" not in output


def test_array_below_line_loss_never_starts(image):
    status, output = run(image, f"+params={CASES / 'no_start.params'}")
    assert status != 0
    assert "ready did not rise" in output
    assert "freq_ghz" not in output


@pytest.mark.parametrize("case, message", [
    ("missing_name", "parameter t_path is missing"),
    ("repeated_name", "swing given twice"),
    ("unknown_name", "unknown parameter c_wire"),
    ("garbled_suffix", "not a number: 3.1e-9x"),
    ("garbled_word", "not a number: abc"),
    ("empty_value", "expected a name and one value"),
    ("negative_value", "r_total must be finite and positive"),
    ("infinite_value", "c_load must be finite and positive"),
])
def test_bad_parameters_stop_the_run(image, case, message):
    status, output = run(image, f"+params={CASES / (case + '.params')}")
    assert status != 0
    assert message in output
    assert "freq_ghz" not in output


def test_missing_file_stops_the_run(image):
    status, output = run(image, f"+params={CASES / 'absent.params'}")
    assert status != 0
    assert "cannot open parameter file" in output


def test_missing_plusarg_stops_the_run(image):
    status, output = run(image)
    assert status != 0
    assert "no +params" in output
