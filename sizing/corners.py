# Project corners

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    vdd: float
    temp: float
    res: str
    cap: str


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("typical", "mos_tt", 3.3, 27.0, "res_typ", "cap_typ"),
        Corner("slow_cold", "mos_ss", 3.0, -20.0, "res_wcs", "cap_wcs"),
        Corner("slow_hot", "mos_ss", 3.0, 85.0, "res_bcs", "cap_wcs"),
        Corner("fast_hot", "mos_ff", 3.6, 85.0, "res_bcs", "cap_bcs"),
    )
}

TYPICAL = "typical"
