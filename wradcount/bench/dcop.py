"""Smallest saturation margin in the channel over the operating points of the dcop deck."""

import re

from wradcount import post
from wradcount.operating import parse_show, saturation_margins

CASES = 4
MARKER = re.compile(r"^operating point leak (\S+) range (\S+)$", re.MULTILINE)

text = (post.signoff_dir() / "run.log").read_text()
starts = list(MARKER.finditer(text))
if len(starts) != CASES:
    raise SystemExit(f"expected {CASES} operating points in run.log, found {len(starts)}")

worst = []
for index, start in enumerate(starts):
    stop = starts[index + 1].start() if index + 1 < len(starts) else len(text)
    margin, device = saturation_margins(parse_show(text[start.end():stop]), "m.xch.")[0]
    print(f"leak {start[1]} range {start[2]}: smallest margin {margin * 1e3:.1f} mV in {device}")
    worst.append(margin)
post.print_figure("margin_mv", min(worst) * 1e3)
