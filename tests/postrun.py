"""Post scripts run as signoff runs them"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def post(module, folder, *arguments, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    environment.update({"SIGNOFF_" + name.upper(): str(value) for name, value in settings.items()})
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines), result.stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
