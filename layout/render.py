#!/usr/bin/env python3
"""Renders build/layout/core.gds to doc/core_layout.png (run with $PYTHON_EXE, which has KLayout)."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    source = os.path.join(ROOT, "build", "layout", "core.gds")
    target = os.path.join(ROOT, "doc", "core_layout.png")
    if not os.path.exists(source):
        print(f"render.py: no {source}; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1200, 800)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
