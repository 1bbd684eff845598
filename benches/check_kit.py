#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_kit.py  --  the IHP SG13G2 kit under PDK_ROOT
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

KIT           = "ihp-sg13g2"
SPICE_INIT    = "libs.tech/ngspice/.spiceinit"
PCELL_LIBRARY = "libs.tech/klayout/python/sg13g2_pycell_lib"

# what the benches, the layout script and the extraction read from the kit
PARTS = {
    SPICE_INIT:                                 "ngspice start-up file",
    "libs.tech/ngspice/models/cornerMOSlv.lib": "ngspice device models",
    PCELL_LIBRARY:                              "KLayout PCell library",
    "libs.tech/magic":                          "magic technology files",
}


class KitError(Exception):
    pass


def _reasons(pdk_root, parts):
    if not pdk_root:
        return ["PDK_ROOT is not set, so the IHP SG13G2 kit can't be found"]
    kit = pathlib.Path(pdk_root) / KIT
    if not kit.is_dir():
        return [f"the IHP SG13G2 kit was not found under PDK_ROOT ({pdk_root}): no folder {KIT}"]
    return [f"the IHP SG13G2 kit under PDK_ROOT ({pdk_root}) lacks its {PARTS[part]}: no {KIT}/{part}"
            for part in parts if not (kit / part).exists()]


def missing_parts(pdk_root):
    """Plain reasons why the kit can't be used, an empty list when it can."""
    return _reasons(pdk_root, PARTS)


def kit_part(pdk_root, part):
    """Path of one of PARTS under PDK_ROOT, or a KitError that says what is missing."""
    reasons = _reasons(pdk_root, [part])
    if reasons:
        raise KitError(reasons[0])
    return pathlib.Path(pdk_root) / KIT / part


def main():
    reasons = missing_parts(os.environ.get("PDK_ROOT"))
    for reason in reasons:
        print(f"check_kit.py: {reason}", file=sys.stderr)
    return 2 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
