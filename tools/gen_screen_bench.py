#!/usr/bin/env python3
"""Types out the screen runs of the design review: the write bench with the far written cell's access devices
weakened by a threshold shift, once with the normal window and once under TM, and a configuration that adds both.

Usage: python3 tools/gen_screen_bench.py OUT_DIR SHIFT_MV
The decks name the cell's devices as the schematic does, so the runs take --schematic.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_macro_bench import configuration_with  # noqa: E402
from gen_write_bench import WRITTEN_ROW, deck  # noqa: E402

DEVICES = ("xmpgq", "xmpgqb")


def weakened(text, shift_mv):
    lines = []
    for device in DEVICES:
        path = f"@m.xfar.x{WRITTEN_ROW}.{device}.msky130_fd_pr__nfet_01v8[delvto]"
        lines.append(f"let old_{device} = {path}")
        lines.append(f"alter {path} = old_{device} + {shift_mv / 1000:.4f}")
    head, tail = text.split(".control\n", 1)
    return head + ".control\n" + "\n".join(lines) + "\n" + tail


def main():
    out_dir, shift_mv = Path(sys.argv[1]).resolve(), float(sys.argv[2])
    root = Path(__file__).resolve().parent.parent
    out_dir.mkdir(parents=True, exist_ok=True)
    config = (root / "signoff/riegroundsram.toml").read_text()
    for name, test_mode in (("screen_field", False), ("screen_tm", True)):
        path = out_dir / f"{name}.sp"
        path.write_text(weakened(deck(overlap=False, test_mode=test_mode), shift_mv))
        config = configuration_with(root, name, path, 10) if name == "screen_field" else \
            config + f'\n[[bench]]\nname = "{name}"\ndeck = "{path}"\nminutes = 10\n'
    (out_dir / f"{out_dir.name}.toml").write_text(config)


if __name__ == "__main__":
    main()
