#!/usr/bin/env python3
"""Write a copy of spice/puma_logic_cosim.spice with the routed logic's delays from the clk pin."""

import re
import sys

# slow corner of the flow's STA with the 5 % derate: the latest control (csa_rst)
# 1.003 ns after the clk pin, cmp needed 0.75 ns before the edge; cmp_strobe keeps
# the bridge's 0.45 ns, which is where the STA puts it (0.47 ns after clk falls)
OUTPUT_DELAY_PS = 1003
BRIDGE_DELAY_PS = 450
CMP_SETUP_PS = 750

OUTPUTS = (["dcsa_rst", "dinj_pre", "dinj_test", "ddac_trk", "ddac_top", "ddac_park"]
           + [f"dd{bit}" for bit in range(9, -1, -1)]
           + [f"dcode{bit}" for bit in range(9, -1, -1)] + ["dvalid"])


def main(source, target):
    text = open(source).read()
    start = text.index("alogic [")
    end = text.index(".model logic_core")
    block = text[start:end]
    for name in OUTPUTS:
        block, count = re.subn(rf"\b{name}\b", f"{name}_early", block)
        if count != 1:
            raise SystemExit(f"routed_delays: {name} found {count} times in the cosim block")
    buffers = "".join(f"abuf_{name} {name}_early {name} routed_late\n" for name in OUTPUTS)
    late = OUTPUT_DELAY_PS - BRIDGE_DELAY_PS
    buffers += f".model routed_late d_buffer rise_delay={late}p fall_delay={late}p\n"
    text = text[:start] + block + text[end:]
    text = text.replace("aout [", buffers + "aout [", 1)
    text, count = re.subn(r"rise_delay=500p fall_delay=500p", f"rise_delay={CMP_SETUP_PS}p fall_delay={CMP_SETUP_PS}p", text)
    if count != 1:
        raise SystemExit("routed_delays: the cmp bridge's 500 ps delay is not in the source")
    with open(target, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: routed_delays.py SOURCE TARGET")
    main(sys.argv[1], sys.argv[2])
