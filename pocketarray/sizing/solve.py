import math
from dataclasses import dataclass

from .dc import Bench, current_at_overdrive, overdrive_at_current, unit_bias, unit_cell_netlist
from .kit import MismatchConstants, check_mismatch_usage, read_mismatch_constants


REFERENCE_W_UM = 1.0
REFERENCE_L_UM = 2.0
L_MIN_UM = 0.4  # lower end of the valid L range of the hv pmos model
CURRENT_TOLERANCE = 0.02
MAX_ITERATIONS = 8


class SizingError(Exception):
    pass


# MISMATCH MODEL

def sigma_target(bits, yield_sigmas):
    return 1.0 / (2.0 * yield_sigmas * math.sqrt(2 ** bits))


def area_coefficient(constants, vov):
    return constants.a_beta_um ** 2 + (2.0 * constants.a_vt_v_um / vov) ** 2


def sigma_unit(constants, vov, w_um, l_um):
    variance = (area_coefficient(constants, vov) / (w_um * l_um)
                + (constants.dw_um / w_um) ** 2
                + (constants.dl_um / l_um) ** 2)
    return math.sqrt(variance)


# the terms of sigma_unit, each as a relative sigma
def sigma_terms(constants, vov, w_um, l_um):
    area = w_um * l_um
    return {
        "a_vt": 2.0 * constants.a_vt_v_um / vov / math.sqrt(area),
        "a_beta": constants.a_beta_um / math.sqrt(area),
        "dw": constants.dw_um / w_um,
        "dl": constants.dl_um / l_um,
    }


def solve_area(constants, vov, target, aspect):
    # at a fixed W/L the edge terms also scale as 1/area
    numerator = (area_coefficient(constants, vov)
                 + constants.dw_um ** 2 / aspect
                 + constants.dl_um ** 2 * aspect)
    return numerator / target ** 2


# W AND L

@dataclass(frozen=True)
class UnitSizing:
    constants: MismatchConstants
    sigma_target: float
    area_um2: float
    w_um: float
    l_um: float
    vov_cs: float
    vsg_cs: float
    i_ua: float
    sigma_pred: float
    l_cas_um: float
    vov_cas: float
    cascode_clipped: bool
    vb_v: float
    vcas_v: float


def ceil_to_grid(value, grid):
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def round_to_grid(value, grid):
    return round(round(value / grid) * grid, 6)


def closest_candidate(candidates, i_lsb):
    return min(candidates, key=lambda size: (abs(candidates[size][0] / i_lsb - 1), size))


def size_source(constants, target, vov, i_lsb, bench, grid):
    w_um, l_um = REFERENCE_W_UM, REFERENCE_L_UM
    current, vsg = current_at_overdrive(w_um, l_um, vov, bench)

    # W/L scaled to the measured current, then the area solved at that W/L
    candidates = {}
    for _ in range(MAX_ITERATIONS):
        aspect = (w_um / l_um) * i_lsb / current
        area = solve_area(constants, vov, target, aspect)
        w_um = ceil_to_grid(math.sqrt(area * aspect), grid)
        l_um = ceil_to_grid(math.sqrt(area / aspect), grid)
        if (w_um, l_um) in candidates:
            break
        current, vsg = current_at_overdrive(w_um, l_um, vov, bench)
        candidates[(w_um, l_um)] = (current, vsg, area)
    else:
        raise SizingError(f"W and L still move after {MAX_ITERATIONS} iterations")

    # Grid rounding can leave two sizes alternating, so the one nearer I_LSB is kept.
    w_um, l_um = closest_candidate(candidates, i_lsb)
    current, vsg, area = candidates[(w_um, l_um)]
    return area, w_um, l_um, current, vsg


def size_cascode(w_um, vov, i_lsb, bench, grid):
    vov_min = overdrive_at_current(w_um, L_MIN_UM, i_lsb, bench)
    if vov_min >= vov:
        return L_MIN_UM, vov_min, True

    # bracket, then bisect on L
    low, high = L_MIN_UM, 2.0 * L_MIN_UM
    for _ in range(MAX_ITERATIONS):
        if overdrive_at_current(w_um, high, i_lsb, bench) >= vov:
            break
        low, high = high, 2.0 * high
    else:
        raise SizingError(f"no cascode L up to {high} um reaches {vov} V")
    while high - low > grid / 2:
        middle = 0.5 * (low + high)
        if overdrive_at_current(w_um, middle, i_lsb, bench) >= vov:
            high = middle
        else:
            low = middle

    l_cas = max(round_to_grid(0.5 * (low + high), grid), L_MIN_UM)
    return l_cas, overdrive_at_current(w_um, l_cas, i_lsb, bench), False


def size_unit(design):
    dac, sizing = design["dac"], design["sizing"]
    constants = read_mismatch_constants()
    check_mismatch_usage()

    target = sigma_target(dac["bits"], sizing["yield_sigmas"])
    i_lsb = dac["i_lsb_ua"] * 1e-6
    bench = Bench(vdd=sizing["vdd"], vd=sizing["vd_sw"])
    grid = sizing["grid_um"]
    vov = sizing["vov_cs"]

    area, w_um, l_um, current, vsg = size_source(constants, target, vov, i_lsb, bench, grid)
    if abs(current / i_lsb - 1) > CURRENT_TOLERANCE:
        raise SizingError(f"W={w_um} um, L={l_um} um carries {current * 1e6:.3f} uA at {vov} V")
    sigma = sigma_unit(constants, vov, w_um, l_um)
    if sigma > target:
        raise SizingError(f"predicted sigma {sigma:.5f} exceeds the target {target:.5f}")

    l_cas, vov_cas, clipped = size_cascode(w_um, sizing["vov_cas"], i_lsb, bench, grid)

    # The bias is taken on the new sizes, not on the [unit] section being replaced.
    sized = {**design, "unit": {"w_um": w_um, "l_um": l_um, "l_cas_um": l_cas}}
    bias = unit_bias(sized, unit_cell_netlist(sized))

    return UnitSizing(
        constants=constants, sigma_target=target, area_um2=area,
        w_um=w_um, l_um=l_um, vov_cs=vov, vsg_cs=vsg, i_ua=current * 1e6,
        sigma_pred=sigma, l_cas_um=l_cas, vov_cas=vov_cas, cascode_clipped=clipped,
        vb_v=bias.vb, vcas_v=bias.vcas,
    )
