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
    ("pmos_mirror_out",  "pmosHV",  {"w": "390u", "l": "3u", "ng": "1"}),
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
    ("dac_src_2u2",   "nmosHV",  {"w": "2.2u",  "l": "4u",    "ng": "1"}),
    ("dac_src_4u4",   "nmosHV",  {"w": "4.4u",  "l": "4u",    "ng": "1"}),
    ("dac_src_8u8",   "nmosHV",  {"w": "8.8u",  "l": "4u",    "ng": "1"}),
    ("dac_src_17u6",  "nmosHV",  {"w": "17.6u", "l": "4u",    "ng": "1"}),
    ("dac_src_22u",   "nmosHV",  {"w": "22u",   "l": "4u",    "ng": "1"}),
    ("dac_src_35u2",  "nmosHV",  {"w": "35.2u", "l": "4u",    "ng": "1"}),
    ("dac_src_70u4",  "nmosHV",  {"w": "70.4u", "l": "4u",    "ng": "1"}),
    ("dac_copy",      "nmosHV",  {"w": "5.6u",  "l": "1u",    "ng": "1"}),
    ("dac_n_0u3",     "nmosHV",  {"w": "0.3u",  "l": "0.45u", "ng": "1"}),
    ("dac_n_0u6",     "nmosHV",  {"w": "0.6u",  "l": "0.45u", "ng": "1"}),
    ("dac_n_1u2",     "nmosHV",  {"w": "1.2u",  "l": "0.45u", "ng": "1"}),
    ("dac_n_2u4",     "nmosHV",  {"w": "2.4u",  "l": "0.45u", "ng": "1"}),
    ("dac_n_4u",      "nmosHV",  {"w": "4u",    "l": "0.45u", "ng": "1"}),
    ("dac_n_8u",      "nmosHV",  {"w": "8u",    "l": "0.45u", "ng": "1"}),
    ("dac_n_12u",     "nmosHV",  {"w": "12u",   "l": "0.45u", "ng": "1"}),
    ("dac_n_4u8",     "nmosHV",  {"w": "4.8u",  "l": "0.45u", "ng": "1"}),
    ("dac_n_9u6",     "nmosHV",  {"w": "9.6u",  "l": "0.45u", "ng": "1"}),
    ("dac_p_0u3",     "pmosHV",  {"w": "0.3u",  "l": "0.4u",  "ng": "1"}),
    ("dac_p_0u45",    "pmosHV",  {"w": "0.45u", "l": "0.4u",  "ng": "1"}),
    ("dac_p_0u6",     "pmosHV",  {"w": "0.6u",  "l": "0.4u",  "ng": "1"}),
    ("dac_p_1u2",     "pmosHV",  {"w": "1.2u",  "l": "0.4u",  "ng": "1"}),
    ("dac_p_2u4",     "pmosHV",  {"w": "2.4u",  "l": "0.4u",  "ng": "1"}),
    ("dac_p_10u",     "pmosHV",  {"w": "10u",   "l": "1u",    "ng": "1"}),
    ("dac_rppd_steer", "rppd",    {"w": "1u",    "l": "9.6u"}),
    ("dac_cmim_steer", "cmim",    {"w": "52u",   "l": "52u"}),
]

COMPARATOR = [
    ("cmp_hvn_pass",    "nmosHV", {"w": "2u",    "l": "0.45u", "ng": "1"}),
    ("cmp_hvn_shift",   "nmosHV", {"w": "4u",    "l": "0.45u", "ng": "1"}),
    ("cmp_hvn_small",   "nmosHV", {"w": "1u",    "l": "0.45u", "ng": "1"}),
    ("cmp_hvn_mirror",  "nmosHV", {"w": "2.5u",  "l": "1u",    "ng": "1"}),
    ("cmp_hvn_tail",    "nmosHV", {"w": "20u",   "l": "1u",    "ng": "1"}),
    ("cmp_hvp_load",    "pmosHV", {"w": "0.5u",  "l": "0.45u", "ng": "1"}),
    ("cmp_hvp_delay",   "pmosHV", {"w": "1u",    "l": "0.45u", "ng": "1"}),
    ("cmp_hvp_follow",  "pmosHV", {"w": "20u",   "l": "0.45u", "ng": "1"}),
    ("cmp_hvp_source",  "pmosHV", {"w": "10u",   "l": "1u",    "ng": "1"}),
    ("cmp_hvp_diode",   "pmosHV", {"w": "5u",    "l": "1u",    "ng": "1"}),
    ("cmp_lvn_inv",     "nmos",   {"w": "0.74u", "l": "0.13u", "ng": "1"}),
    ("cmp_lvn_tail",    "nmos",   {"w": "4u",    "l": "0.13u", "ng": "1"}),
    ("cmp_lvn_input",   "nmos",   {"w": "8u",    "l": "0.5u",  "ng": "1"}),
    ("cmp_lvn_cross",   "nmos",   {"w": "2u",    "l": "0.13u", "ng": "1"}),
    ("cmp_lvn_buffer",  "nmos",   {"w": "2u",    "l": "0.13u", "ng": "1"}),
    ("cmp_lvn_nor",     "nmos",   {"w": "3u",    "l": "0.13u", "ng": "1"}),
    ("cmp_lvn_out",     "nmos",   {"w": "3u",    "l": "0.13u", "ng": "1"}),
    ("cmp_lvp_inv",     "pmos",   {"w": "1.12u", "l": "0.13u", "ng": "1"}),
    ("cmp_lvp_cross",   "pmos",   {"w": "2u",    "l": "0.13u", "ng": "1"}),
    ("cmp_lvp_reset",   "pmos",   {"w": "1u",    "l": "0.13u", "ng": "1"}),
    ("cmp_lvp_buffer",  "pmos",   {"w": "3u",    "l": "0.13u", "ng": "1"}),
    ("cmp_lvp_nor",     "pmos",   {"w": "6u",    "l": "0.13u", "ng": "1"}),
    ("cmp_lvp_out",     "pmos",   {"w": "4.5u",  "l": "0.13u", "ng": "1"}),
    ("cmp_rsil_load",   "rsil",   {"w": "0.5u",  "l": "87u"}),
    ("cmp_rppd_top",    "rppd",   {"w": "0.5u",  "l": "29u"}),
    ("cmp_rppd_bottom", "rppd",   {"w": "0.5u",  "l": "67u"}),
    ("cmp_cmim_store",  "cmim",   {"w": "11.5u", "l": "11.5u"}),
    ("cmp_cmim_clamp",  "cmim",   {"w": "10u",   "l": "10u"}),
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
