import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/mimza_cal.sv", "rtl/mimza_txen.sv", "rtl/mimza_prbs.sv", "rtl/mimza_logic.sv", "benches/logic_tb.sv"]

# bit clock phases against the reference clock, so that done meets the bit clock at several points of its cycle
PHASES_PS = [0.0, 171.3, 402.9, 655.1, 918.6, 1210.7]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *SOURCES], check=True)

    totals = {"checks": 0, "failures": 0, "unknown_outputs": 0}
    for phase in PHASES_PS:
        run = subprocess.run(["vvp", "-n", str(program), f"+phase={phase}"], capture_output=True, text=True, check=True)
        (folder / f"phase_{phase:.0f}.log").write_text(run.stdout)
        for name in totals:
            found = re.findall(rf"(?m)^{name} = (\d+)$", run.stdout)
            if len(found) != 1:
                print(f"logic bench at phase {phase} ps printed no {name}", file=sys.stderr)
                return 1
            totals[name] += int(found[0])
        for line in run.stdout.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(f"phase {phase}: {line}")

    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
