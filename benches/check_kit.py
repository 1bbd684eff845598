#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_kit.py  --  the IHP SG13G2 kit under PDK_ROOT
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

KIT = "ihp-sg13g2"

# what the benches, the layout script and the extraction read from the kit
PARTS = [
    ("libs.tech/ngspice/.spiceinit", "ngspice start-up file"),
    ("libs.tech/ngspice/models/cornerMOSlv.lib", "ngspice device models"),
    ("libs.tech/klayout/python", "KLayout PCell library"),
    ("libs.tech/magic", "magic technology files"),
]


def missing_parts(pdk_root):
    """Plain reasons why the kit can't be used, an empty list when it can."""
    if not pdk_root:
        return ["PDK_ROOT is not set, so the IHP SG13G2 kit can't be found"]
    kit = pathlib.Path(pdk_root) / KIT
    if not kit.is_dir():
        return [f"the IHP SG13G2 kit was not found under PDK_ROOT ({pdk_root}): no folder {KIT}"]
    return [f"the IHP SG13G2 kit under PDK_ROOT ({pdk_root}) lacks its {what}: no {KIT}/{part}"
            for part, what in PARTS if not (kit / part).exists()]


def main():
    reasons = missing_parts(os.environ.get("PDK_ROOT"))
    for reason in reasons:
        print(f"check_kit.py: {reason}", file=sys.stderr)
    return 2 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
