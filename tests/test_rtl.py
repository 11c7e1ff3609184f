import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_controller_bench():
    result = subprocess.run(
        ["bash", str(ROOT / "tests" / "rtl" / "run_bench.sh")], capture_output=True, text=True, timeout=600
    )
    print(result.stdout[-4000:])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert result.stdout.strip().splitlines()[-1].endswith(" 0 failed")
