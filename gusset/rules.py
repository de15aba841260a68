"""Kit rule values in grid steps, with the sizes derived from them."""

import math
from dataclasses import dataclass

# kit rule name of every field, read from the kit's rule table
RULE_NAMES = {
    "act_width": "Act_a",
    "act_space": "Act_b",
    "act_ext": "Act_c",
    "gate_width": "Gat_a",
    "gate_space": "Gat_b",
    "gate_ext": "Gat_c",
    "gate_act": "Gat_d",
    "cnt": "Cnt_a",
    "cnt_space": "Cnt_b",
    "cnt_act": "Cnt_c",
    "cnt_poly_enc": "Cnt_d",
    "cnt_poly_act": "Cnt_e",
    "cnt_gate": "Cnt_f",
    "m1_width": "M1_a",
    "m1_space": "M1_b",
    "m1_end": "M1_c1",
    "v1": "V1_a",
    "v1_space": "V1_b",
    "v1_enc": "V1_c",
    "v1_end": "V1_c1",
    "m1_wide": "M1_e_w",
    "m1_wide_space": "M1_e",
    "m1_wide_run": "M1_e_cr",
    "m2_width": "Mn_a",
    "m2_space": "Mn_b",
    "m2_enc": "Mn_c",
    "m2_wide": "Mn_e_w",
    "m2_wide_space": "Mn_e",
    "m2_wide_run": "Mn_e_cr",
    "v2": "Vn_a",
    "v2_space": "Vn_b",
    "v2_enc": "Vn_c",
    "v2_end": "Vn_c1",
    "psd_pact": "pSD_c",
    "psd_tap": "pSD_c1",
    "psd_nact": "pSD_d",
    "psd_ntap": "pSD_d1",
    "psd_pgate": "pSD_i",
    "psd_ngate": "pSD_j",
    "nw_pact": "NW_c",
    "nw_nact": "NW_d",
    "nw_tap": "NW_e",
}

AREA_NAMES = {"m1_area": "M1_d", "m2_area": "Mn_d", "act_area": "Act_d", "gate_area": "Gat_e",
              "m1_hole": "M1_i", "m2_hole": "Mn_i"}


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rules:
    grid: float
    act_width: int
    act_space: int
    act_ext: int
    gate_width: int
    gate_space: int
    gate_ext: int
    gate_act: int
    cnt: int
    cnt_space: int
    cnt_act: int
    cnt_poly_enc: int
    cnt_poly_act: int
    cnt_gate: int
    m1_width: int
    m1_space: int
    m1_end: int
    v1: int
    v1_space: int
    v1_enc: int
    v1_end: int
    m1_wide: int
    m1_wide_space: int
    m1_wide_run: int
    m2_width: int
    m2_space: int
    m2_enc: int
    m2_wide: int
    m2_wide_space: int
    m2_wide_run: int
    v2: int
    v2_space: int
    v2_enc: int
    v2_end: int
    psd_pact: int
    psd_tap: int
    psd_nact: int
    psd_ntap: int
    psd_pgate: int
    psd_ngate: int
    nw_pact: int
    nw_nact: int
    nw_tap: int
    m1_area: float
    m2_area: float
    act_area: float
    gate_area: float
    m1_hole: float
    m2_hole: float

    @classmethod
    def from_kit(cls, kit):
        values = {field: kit.grid_units(kit.rule(name)) for field, name in RULE_NAMES.items()}
        values.update({field: kit.rule(name) for field, name in AREA_NAMES.items()})
        rules = cls(grid=kit.grid, **values)

        # contacts and vias are centred on grid points, so their sizes must be even
        for field in ("cnt", "v1", "v2"):
            if getattr(rules, field) % 2:
                raise RuleError(f"{kit.rules_path}: {RULE_NAMES[field]}: {getattr(rules, field)} grid steps "
                                "is odd, so a contact cannot be centred on the grid")
        return rules

    def steps(self, um):
        steps = round(um / self.grid)
        if abs(steps * self.grid - um) > 1e-9:
            raise RuleError(f"{um} um is off the {self.grid} um grid")
        return steps

    # diffusion
    @property
    def end_region(self):
        """Diffusion from a gate to the end of a strip, with its contact."""
        return max(self.cnt_gate + self.cnt + self.cnt_act, self.act_ext)

    @property
    def contact_region(self):
        """Shared diffusion between two gates with a contact in it."""
        return self.cnt + 2 * self.cnt_gate

    @property
    def plain_region(self):
        """Shared diffusion between two gates without a contact."""
        return self.gate_space

    @property
    def act_edge(self):
        """Least distance of Activ from a slice edge, half of Act.b."""
        return math.ceil(self.act_space / 2)

    # poly
    @property
    def poly_pad(self):
        return self.cnt + 2 * self.cnt_poly_enc

    @property
    def pad_clearance(self):
        """Least distance from an Activ edge to a poly contact's centre."""
        return self.cnt_poly_act + self.cnt // 2

    @property
    def poly_edge(self):
        return math.ceil(self.gate_space / 2)

    @property
    def row_gap(self):
        """Least gap between two diffusion rows: a gate end cap and Gat.d."""
        return max(self.act_space, self.gate_ext + self.gate_act)

    # metal
    @property
    def m1_edge(self):
        return math.ceil(self.m1_space / 2)

    @property
    def m2_edge(self):
        """Least distance of a Metal2 track centre from a slice edge."""
        return self.m2_width // 2 + math.ceil(self.m2_space / 2)

    @property
    def m2_pitch(self):
        return self.m2_width + self.m2_space

    @property
    def contact_landing(self):
        """Half width and half height of the least Metal1 on a diffusion contact, end caps up and down."""
        return self.cnt // 2, self.cnt // 2 + self.m1_end

    @property
    def via_landing(self):
        """Half width and half height of the least Metal1 under a Via1, end caps up and down."""
        return self.v1 // 2 + self.v1_enc, self.v1 // 2 + self.v1_end

    @property
    def pad_landing(self):
        """Half width and half height of the least Metal1 on a poly contact, end caps left and right."""
        return self.cnt // 2 + self.m1_end, self.cnt // 2
