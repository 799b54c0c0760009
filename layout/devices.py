# ----------------------------------------------------------------------------
# devices.py  kit PCells of the drawn blocks, one GDS each
# ----------------------------------------------------------------------------
import os
import pya

OUT = os.environ.get("LAYOUT_BUILD", "build/layout")

# ----------------------------------------------------------------------------
# Devices of each block: cell name, PCell, parameters
# ----------------------------------------------------------------------------
# Cell names are shared by every block's Magic script, so a device of one
# block has a name of its own.
MIXER_CORE = [
    ("npn_nx2",       "npn13G2", {"Nx": 2, "le": "0.9u", "we": "0.07u"}),
    ("cmim_18",       "cmim",    {"w": "18u",  "l": "18u"}),
    ("cmim_14",       "cmim",    {"w": "14u",  "l": "14u"}),
    ("cmim_hold",     "cmim",    {"w": "33u",  "l": "40.3u"}),
    ("cmim_1p6",      "cmim",    {"w": "1.6u", "l": "1.6u"}),
    ("rppd_bias",     "rppd",    {"w": "1u",   "l": "3.6u"}),
    ("rsil_ballast",  "rsil",    {"w": "2u",   "l": "4.5u"}),
    ("rsil_term",     "rsil",    {"w": "2u",   "l": "13.1u"}),
    ("rsil_load",     "rsil",    {"w": "3u",   "l": "59u"}),
    ("rsil_coll",     "rsil",    {"w": "3u",   "l": "71.8u"}),
    ("nmos_sink",     "nmosHV",  {"w": "300u", "l": "1u", "ng": "6"}),
]

BIAS_MIRROR = [
]

TRIM_DAC = [
]

COMPARATOR = [
]

DEVICES = MIXER_CORE + BIAS_MIRROR + TRIM_DAC + COMPARATOR

# ----------------------------------------------------------------------------
# Generate
# ----------------------------------------------------------------------------
# Each PCell goes into a fresh layout and is flattened under a unique name,
# because the kit's fixed npn13G2 cell is read into the same Magic database.
os.makedirs(OUT, exist_ok=True)
for name, pcell, params in DEVICES:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"devices.py: no PCell {pcell} in SG13_dev")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(OUT, name + ".gds"))
    print(f"{name:18s} {pcell:8s} {top.bbox().to_dtype(layout.dbu)}")
