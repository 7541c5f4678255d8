"""Layers, grids and electrical limits of SG13G2 that the generators use."""

GRID_UM = 0.005

# kit layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
PR_BOUNDARY = (189, 0)

# maximum current densities, process specification section Maximum Current Densities
EM_METAL1_MA_PER_UM = 1.0
EM_METAL_MA_PER_UM = 2.0
EM_VIA_MA = 0.4
EM_CONTACT_MA = 0.3
EM_RPPD_MA_PER_UM = 1.2

# worst current of a tail, 3.15 V, 125 C, bcs resistors, as a share of nominal
WORST_CURRENT_FACTOR = 1.2

# rppd as the kit's model gives it: R = RSH * l / (w + 0.012) + 2 * HEAD / w, in um
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_UM = 35.0
RPPD_WIDTH_BIAS_UM = 0.012
RPPD_MIN_WIDTH_UM = 0.5

# VBE of npn13G2, Nx = 1, typical models, with the collector 1.0 V above the base as the
# plan's table was taken (at VCE = 1.0 V it is 8 to 16 mV higher, benches/devices.sp)
VBE_V = {
    (-40, 1.0): 0.918, (25, 1.0): 0.870, (125, 1.0): 0.789,
    (-40, 2.0): 0.953, (25, 2.0): 0.908, (125, 2.0): 0.833,
}


def snap(value_um: float) -> float:
    """Round a length to the 5 nm manufacturing grid."""
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def layer_check() -> None:
    """Raise if ihp-gdsfactory's layer map moved a layer that the generators hard-code."""
    # ihp.tech takes about 40 s to import, so only this check loads it
    from ihp.tech import LAYER

    expected = {
        "Activdrawing": ACTIV, "Contdrawing": CONT, "Metal1drawing": METAL1,
        "Via1drawing": VIA1, "Metal2drawing": METAL2, "Via2drawing": VIA2,
        "Metal3drawing": METAL3, "pSDdrawing": PSD, "EXTBlockdrawing": EXTBLOCK,
        "PolyResdrawing": POLYRES, "prBoundarydrawing": PR_BOUNDARY,
    }
    for name, pair in expected.items():
        layer = getattr(LAYER, name)
        if (layer.layer, layer.datatype) != pair:
            raise ValueError(f"ihp layer {name} is {layer.layer}/{layer.datatype}, expected {pair[0]}/{pair[1]}")


