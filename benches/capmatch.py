"""Capacitance balance of OTA1's paired nets in the extracted core."""
import os
import sys

from kauvet import capmatch

netlist = os.environ.get("SIGNOFF_NETLIST")
if not netlist or not os.path.exists(netlist):
    sys.exit("capmatch: no netlist in SIGNOFF_NETLIST")
with open(netlist) as handle:
    totals = capmatch.net_capacitance(handle.read(), "ota1")
try:
    for name, pairs in capmatch.PATHS.items():
        print(f"{name}_pct = {capmatch.worst_pct(totals, pairs):.4g}")
except ValueError as error:
    sys.exit(f"capmatch: {error}")
