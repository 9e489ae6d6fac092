"""Kit paths and the three locked corners, shared by the table builder and the sizing procedure."""
import os
from pathlib import Path

# The locked corners (signoff/sar_adc.limits.toml): MOS, rppd and cap_cmim sections, supply, temperature.
CORNERS = {
    "tt": {"lib": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27.0},
    "ss_cold": {"lib": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": -40.0},
    "ff_hot": {"lib": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": 105.0},
}

# Channel lengths swept for the gm/ID tables (um).
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 5.0, 10.0]

# Junction geometry rule of the project: as = ad = W * 0.34 um, ps = pd = 2 * (W + 0.34 um).
DIFF_EXT_UM = 0.34


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the tables need the IHP SG13G2 kit")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise RuntimeError(f"kit not found: {path}")
    return path


def ngspice_dir() -> Path:
    return pdk_root() / "libs.tech" / "ngspice"


def stdcell_spice() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def junction(w_um: float) -> str:
    """Explicit junction data for one finger of width w_um (project rule)."""
    a = w_um * DIFF_EXT_UM
    p = 2 * (w_um + DIFF_EXT_UM)
    return f"ng=1 as={a:.4g}p ad={a:.4g}p ps={p:.4g}u pd={p:.4g}u"


def mismatch_coefficients() -> dict:
    """Pelgrom coefficients of the kit's local mismatch (per device, V*um and 1*um).

    Read from models/sg13g2_moslv_mismatch.lib, where sigma(delvto) = coeff / sqrt(W*L in um^2)
    for a single device; the sigma of a pair difference is sqrt(2) times that.
    """
    path = ngspice_dir() / "models" / "sg13g2_moslv_mismatch.lib"
    out = {}
    for line in path.read_text().splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 3 and parts[0] == ".param":
            out[parts[1]] = float(parts[2])
    need = ["sg13g2_lv_nmos_delvto_mm", "sg13g2_lv_pmos_delvto_mm",
            "sg13g2_lv_nmos_factuo_mm", "sg13g2_lv_pmos_factuo_mm"]
    missing = [k for k in need if k not in out]
    if missing:
        raise RuntimeError(f"{path}: missing mismatch parameters {missing}")
    return {
        "nmos_avt": out["sg13g2_lv_nmos_delvto_mm"],
        "pmos_avt": out["sg13g2_lv_pmos_delvto_mm"],
        "nmos_abeta": out["sg13g2_lv_nmos_factuo_mm"],
        "pmos_abeta": out["sg13g2_lv_pmos_factuo_mm"],
    }
