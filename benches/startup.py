#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py    time from the supply ramp to a working filter
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leapfrog.bench import load, report
from leapfrog.startup import judge_start

TONE_START_S = 20e-3
TONE_HZ = 4e3
TONE_A = 10e-9
RUN_S = 24e-3

# A start that fails is reported as the whole run, which the row refuses.
worst = 0.0
for setting in (100, 320, 1000):
    t, output = load(f"startup_{setting}.txt", "i(vprobe)")
    start = judge_start(t, output, TONE_START_S, TONE_HZ, TONE_A)
    report(f"idle_{setting}_na", start.idle * 1e9)
    report(f"tone_{setting}_db", start.tone_db)
    report(f"started_{setting}", int(start.started))
    if not start.started:
        print(f"setting {setting} Hz not started: {start.reason}", file=sys.stderr)
    settle = start.settle_s if start.started else RUN_S
    report(f"settle_{setting}_ms", settle * 1e3)
    worst = max(worst, settle)

report("settle_ms", worst * 1e3)
