"""cal_sar through the stock OpenROAD flow, with its slack and violation figures."""
import subprocess
import sys
from pathlib import Path

from kauvet import flowreport

ROOT = Path.cwd()

if subprocess.run(["bash", str(ROOT / "flow" / "run.sh")]).returncode != 0:
    sys.exit("logic_flow: the flow failed")

try:
    figures = flowreport.figures(ROOT / "build" / "flow")
except flowreport.FlowReportError as error:
    sys.exit(f"logic_flow: {error}")

print(f"setup_slack_ns = {figures['setup_slack_ns']:.6g}")
print(f"hold_slack_ns = {figures['hold_slack_ns']:.6g}")
print(f"violations = {figures['violations']}")
