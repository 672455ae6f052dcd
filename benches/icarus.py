import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIME_OUT_S = 300


def run(command, log, time_out=TIME_OUT_S):
    """Runs one Icarus step from the project root; a failure, a time-out or a non-zero exit stops the bench."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=time_out, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"{command[0]} timed out after {time_out} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"{command[0]} exited with {result.returncode}")
    return result.stdout
