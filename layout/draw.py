import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bias_core import draw_bias_core  # noqa: E402
from stage import draw_stage  # noqa: E402

for block in os.environ.get("BLOCKS", "stage1 stage2 stage3 stage4 bias_core").split():
    if block == "bias_core":
        draw_bias_core(block)
    else:
        draw_stage(block)
