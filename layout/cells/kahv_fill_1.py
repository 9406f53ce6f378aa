"""kahv_fill_1: one site of rails, rings, wells and ThickGateOx."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from layout import template  # noqa: E402


def build(rules=None):
    row = template.Row("kahv_fill_1", sites=1, rules=rules)
    row.draw_template()
    return row


if __name__ == "__main__":
    build().write(sys.argv[1])
