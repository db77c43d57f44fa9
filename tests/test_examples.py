"""README examples"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"

def blocks():
    """Return every python block of the README, in order."""
    return re.findall(r"^```python\n(.*?)^```", README.read_text(), re.M | re.S)


def cases():
    return [pytest.param(number, text, id=f"block{number}") for number, text in enumerate(blocks(), 1)]


def test_readme_has_examples():
    assert len(blocks()) >= 4


@pytest.mark.parametrize("number, text", cases())
def test_example_runs_outside_the_clone(number, text, tmp_path, capsys):
    """Run one README block as a script in a temporary folder with the environment's Python."""
    assert not tmp_path.resolve().is_relative_to(ROOT), f"{tmp_path} is inside the clone"
    first = text.splitlines()[0]
    with capsys.disabled():
        print(f"\nexamples: block {number}: {first}")
    script = tmp_path / f"example_{number}.py"
    script.write_text(text)

    # Drop PYTHONPATH, so that grismo comes from the installed package
    env = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    result = subprocess.run([sys.executable, script.name], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, f"block {number} failed:\n{result.stdout}\n{result.stderr}"
