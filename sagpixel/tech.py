"""SKY130 layers and the design rules the generators use.

Every rule value lives here and nowhere else, each named by its rule id in
the kit's periphery rules (the ids the kit's Magic and KLayout decks print).
Lengths are in micrometres; the manufacturing grid is 5 nm.
"""

GRID = 0.005  # x.1b: every vertex on the 5 nm grid

# GDS layer, datatype
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "pwell_label": (122, 5),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "photo": (81, 81),  # areaid.photo: the kit's photodiode marker
    "boundary": (235, 4),  # prBoundary
}

# Conducting layers that carry labels, lowest first: drawing, label, pin.
METALS = [
    ("li", "li_label", "li_pin"),
    ("met1", "met1_label", "met1_pin"),
    ("met2", "met2_label", "met2_pin"),
    ("met3", "met3_label", "met3_pin"),
    ("met4", "met4_label", "met4_pin"),
]

# Design rules: name -> (value in um, rule id)
RULES = {
    # diffusion and tap
    "diff_width": (0.15, "difftap.1"),
    "gate_width_min": (0.42, "difftap.2"),  # smallest W of a 1.8 V device
    "diff_space": (0.27, "difftap.3"),
    "nwell_encl_pdiff": (0.18, "difftap.8"),
    "nwell_space_ndiff": (0.34, "difftap.9"),
    "nwell_encl_ntap": (0.18, "difftap.10"),
    "nwell_space_ptap": (0.13, "difftap.11"),
    # poly
    "poly_width": (0.15, "poly.1a"),
    "poly_space": (0.21, "poly.2"),
    "poly_space_diff": (0.075, "poly.4"),
    "diff_ext_gate": (0.25, "poly.7"),
    "poly_endcap": (0.13, "poly.8"),
    # local interconnect contact (licon)
    "licon_size": (0.17, "licon.1"),
    "licon_space": (0.17, "licon.2"),
    "diff_encl_licon": (0.04, "licon.5a"),
    "diff_encl_licon_dir": (0.06, "licon.5c"),
    "tap_encl_licon_dir": (0.12, "licon.7"),
    "poly_encl_licon": (0.05, "licon.8"),
    "poly_encl_licon_dir": (0.08, "licon.8a"),
    "licon_space_gate": (0.055, "licon.11"),
    "polylicon_space_diff": (0.19, "licon.14"),
    "polylicon_space_pdiff": (0.235, "licon.9"),
    "npc_encl_polylicon": (0.1, "licon.15"),
    "npc_width": (0.27, "npc.1"),
    "npc_space": (0.27, "npc.2"),
    "difflicon_space_npc": (0.09, "licon.4"),
    # implants
    "sdm_width": (0.38, "nsd.1"),
    "sdm_space": (0.38, "nsd.2"),
    "sdm_encl_diff": (0.125, "nsd.5a"),
    # n-well
    "nwell_width": (0.84, "nwell.1"),
    "nwell_space": (1.27, "nwell.2a"),
    # local interconnect
    "li_width": (0.17, "li.1"),
    "li_space": (0.17, "li.3"),
    "li_encl_licon_dir": (0.08, "li.5"),
    "li_area": (0.0561, "li.6"),
    # mcon
    "mcon_size": (0.17, "ct.1"),
    "mcon_space": (0.19, "ct.2"),
    # metal 1
    "met1_width": (0.14, "m1.1"),
    "met1_space": (0.14, "m1.2"),
    "met1_encl_mcon": (0.03, "m1.4"),
    "met1_encl_mcon_dir": (0.06, "m1.5"),
    "met1_area": (0.083, "m1.6"),
    # via1
    "via_size": (0.15, "via.1a"),
    "via_space": (0.17, "via.2"),
    "met1_encl_via": (0.055, "via.4a"),
    "met1_encl_via_dir": (0.085, "via.5a"),
    # metal 2
    "met2_width": (0.14, "m2.1"),
    "met2_space": (0.14, "m2.2"),
    "met2_encl_via": (0.055, "m2.4"),
    "met2_encl_via_dir": (0.085, "m2.5"),
    "met2_area": (0.0676, "m2.6"),
}


def rule(name):
    """Value of a design rule in um; an unknown name is an error."""
    try:
        return RULES[name][0]
    except KeyError:
        raise KeyError(f"tech: no design rule named {name!r}") from None


def rule_id(name):
    """The kit's id of a design rule."""
    return RULES[name][1]


def layer(name):
    """(GDS layer, datatype) of a layer name; an unknown name is an error."""
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"tech: no layer named {name!r}") from None


def snap(x):
    """Round a length to the 5 nm grid."""
    return round(round(x / GRID) * GRID, 4)


def snap_up(x):
    """Round a length up to the 5 nm grid."""
    import math
    return round(math.ceil(round(x / GRID, 6)) * GRID, 4)
