"""The sequencer's shell tests, run by `make unit` (pytest) from the project root.

test_seq_reset.sh     RTL and netlist reset, R17 and wake-up; scripts/seq_spice.py's refusals
test_logic_reset.sh   scripts/logic_reset.sh (the logic bench): known answers and refusals
test_flow_figures.sh  scripts/flow.sh's figures from stand-in reports (the flow itself is not run)
"""
import subprocess

import pytest


@pytest.mark.parametrize("script", ["test_seq_reset.sh", "test_logic_reset.sh", "test_flow_figures.sh"])
def test_shell(script):
    run = subprocess.run(["sh", "tests/" + script], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.rstrip().endswith(script[:-3] + ": PASS"), run.stdout
