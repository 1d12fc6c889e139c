import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_tool(tool, *arguments, environment=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", tool), *arguments],
                          capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def refused(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr
