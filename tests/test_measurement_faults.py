# Planted measurement bugs

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

import test_linearity
import test_spectrum

ROOT = Path(__file__).resolve().parents[1]

FAULTS = [
    ("spectrum_sndr_20log.patch", "spectrum", test_spectrum.check_ideal_full_scale),
    ("spectrum_bin_amplitude.patch", "spectrum", test_spectrum.check_ideal_full_scale),
    ("linearity_dnl_sign.patch", "linearity", test_linearity.check_known_pattern),
    ("linearity_worst_positive.patch", "linearity", test_linearity.check_worst_both_orders),
]


@pytest.mark.parametrize("patch, module_name, check", FAULTS)
def test_planted_bug_is_caught(tmp_path, patch, module_name, check):
    # apply the bug to a copy of the package
    shutil.copytree(ROOT / "python", tmp_path / "python")
    result = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "faults" / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"{patch} does not apply: {result.stdout}{result.stderr}"

    # load the patched module beside the real package
    path = tmp_path / "python" / "hydrotrim" / f"{module_name}.py"
    spec = importlib.util.spec_from_file_location(f"faulty_{module_name}", path)
    faulty = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(faulty)

    print(f"{patch} on the {module_name} known-answer check")
    check(getattr(__import__("hydrotrim", fromlist=[module_name]), module_name))
    with pytest.raises(AssertionError):
        check(faulty)
