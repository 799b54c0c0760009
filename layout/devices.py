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
    ("pmos_mirror_out",  "pmosHV",  {"w": "195u", "l": "3u", "ng": "1"}),
    ("pmos_mirror_ref",  "pmosHV",  {"w": "120u", "l": "3u", "ng": "1"}),
    ("pmos_mirror_half", "pmosHV",  {"w": "60u",  "l": "3u", "ng": "1"}),
    ("nmos_mirror_unit", "nmosHV",  {"w": "5u",   "l": "1u", "ng": "1"}),
    ("cmim_8p",          "cmim",    {"w": "73u",  "l": "73u"}),
    ("cmim_4p",          "cmim",    {"w": "52u",  "l": "52u"}),
    ("cmim_2p",          "cmim",    {"w": "36u",  "l": "36u"}),
    ("cmim_1p",          "cmim",    {"w": "26u",  "l": "26u"}),
    ("rppd_10k",         "rppd",    {"w": "0.5u", "l": "19u"}),
    ("rppd_shunt",       "rppd",    {"w": "1u",   "l": "19u"}),
    ("rppd_base",        "rppd",    {"w": "1u",   "l": "22.9u"}),
    ("rppd_filter",      "rppd",    {"w": "2u",   "l": "1.66u"}),
    ("rppd_upper",       "rppd",    {"w": "1u",   "l": "23.8u"}),
    ("rppd_middle",      "rppd",    {"w": "1u",   "l": "1.62u"}),
    ("rppd_lower",       "rppd",    {"w": "1u",   "l": "10.22u"}),
    ("rsil_emitter",     "rsil",    {"w": "1u",   "l": "5.05u"}),
    ("rsil_isolate",     "rsil",    {"w": "2u",   "l": "4u"}),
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
