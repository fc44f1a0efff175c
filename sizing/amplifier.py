"""Small-signal performance of the complementary-input two-stage amplifier."""

import math

# Stage currents in A
TAIL_CURRENT = 6e-6
FOLD_CURRENT = 9e-6
IDLE_CURRENT = 40e-6
LOAD_CAPACITANCE = 1e-12
WIRE_CAPACITANCE = 20e-15


def output_currents(idle, load):
    """Split the output current between the NMOS and PMOS output devices.

    A positive load is sunk by the amplifier. The class-AB loop keeps the
    sum of the square roots of both currents near its idle value, so the
    off device never falls to zero.
    """
    if idle <= 0:
        raise ValueError("idle current must be positive")
    root_sum = 2 * math.sqrt(idle)

    # Solve sqrt(In) + sqrt(Ip) = S with In - Ip = load
    difference = load / root_sum
    root_n = (root_sum + difference) / 2
    root_p = (root_sum - difference) / 2
    floor = 0.02 * idle
    return max(root_n ** 2, floor), max(root_p ** 2, floor)


# Drain-source voltages in V at mid-rail, from the bias plan
PLANNED_VDS = {
    "in_n": 0.7, "in_p": 0.9,
    "src": 0.25, "snk": 0.2,
    "cas_p": 0.3, "cas_n": 0.15,
    "float_n": 0.27, "float_p": 0.27,
    "out_n": 0.6, "out_p": 0.6,
}

# Share of the right-hand branch that the floating NMOS carries
# The class-AB gate stacks bias the floating PMOS near its threshold, so it
# carries only a small part of the branch current at idle.
FLOAT_NMOS_SHARE = 0.9

KINDS = dict(in_n="nmos", in_p="pmos", src="pmos", snk="nmos", cas_p="pmos", cas_n="nmos",
             float_n="nmos", float_p="pmos", out_n="nmos", out_p="pmos")
GEOMETRY = dict(in_n=("w_in_n", "l_in_n"), in_p=("w_in_p", "l_in_p"),
                src=("w_src", "l_src"), snk=("w_snk", "l_snk"),
                cas_p=("w_cas_p", "l_cas"), cas_n=("w_cas_n", "l_cas"),
                float_n=("w_float_n", "l_float"), float_p=("w_float_p", "l_float"),
                out_n=("w_out_n", "l_out"), out_p=("w_out_p", "l_out"))


def planned_operating(load=0.0, pairs=("nmos", "pmos")):
    """Drain current in A and VDS in V of every sized device, from the bias plan."""
    half_tail = TAIL_CURRENT / 2
    branch = FOLD_CURRENT - half_tail
    i_n, i_p = output_currents(IDLE_CURRENT, load)
    currents = {
        "in_n": half_tail if "nmos" in pairs else 0.0,
        "in_p": half_tail if "pmos" in pairs else 0.0,
        "src": FOLD_CURRENT, "snk": branch + half_tail,
        "cas_p": branch, "cas_n": branch,
        "float_n": FLOAT_NMOS_SHARE * branch, "float_p": (1 - FLOAT_NMOS_SHARE) * branch,
        "out_n": i_n, "out_p": i_p,
    }
    return {role: (current, PLANNED_VDS[role]) for role, current in currents.items()}


def first_stage(gm_n, gm_p, g_up, g_down, floating):
    """Gate voltages of both output devices per volt of differential input.

    The right-hand cascode of the NMOS pair's fold feeds the PMOS output gate
    (node p), and the bottom mirror feeds the NMOS output gate (node n) with
    the PMOS pair and the mirrored left half of the NMOS pair. The floating
    class-AB pair couples both nodes. floating holds gm and gds of the
    floating NMOS (drain p, source n) and PMOS (source p, drain n). Returns
    (v_p, v_n), both of the sign of the output for a rising inverting input.
    Derived here from nodal analysis of the two nodes.
    """
    pull_p = gm_n / 2
    pull_n = gm_p + gm_n / 2
    gm_fn, gds_fn, gm_fp, gds_fp = floating
    coupling = gds_fn + gds_fp
    matrix = [[g_up + gm_fp + coupling, -(gm_fn + coupling)],
              [-(gm_fp + coupling), g_down + gm_fn + coupling]]
    determinant = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
    v_p = (pull_p * matrix[1][1] - matrix[0][1] * pull_n) / determinant
    v_n = (matrix[0][0] * pull_n - matrix[1][0] * pull_p) / determinant
    return v_p, v_n


def performance(size, models, load=0.0, pairs=("nmos", "pmos"), operating=None):
    """Gain, poles, unity-gain bandwidth and phase margin of one sizing.

    size holds W and L in um, Cc in F and Rz in ohm. models maps device kind
    to fitted gm, gmb, gds and cgs. pairs names the input pairs that conduct.
    operating maps each device role to its drain current in A and VDS in V,
    and defaults to the bias plan.
    """
    if operating is None:
        operating = planned_operating(load, pairs)

    def quantity(role, name):
        current, vds = operating[role]
        if current <= 0:
            return 0.0
        width, length = (size[key] for key in GEOMETRY[role])
        return models[KINDS[role]][name](width, length, current * 1e6, vds)

    # Input pairs
    gm_n = quantity("in_n", "gm")
    gm_p = quantity("in_p", "gm")
    gm_in = gm_n + gm_p

    # Folded cascode outputs, with the body effect of the cascodes
    gm_cp = quantity("cas_p", "gm")
    gm_cn = quantity("cas_n", "gm")
    r_up = ((gm_cp + quantity("cas_p", "gmb")) / quantity("cas_p", "gds")
            / (quantity("src", "gds") + quantity("in_n", "gds")))
    r_down = ((gm_cn + quantity("cas_n", "gmb")) / quantity("cas_n", "gds")
              / (quantity("snk", "gds") + quantity("in_p", "gds")))
    floating = (quantity("float_n", "gm") + quantity("float_n", "gmb"), quantity("float_n", "gds"),
                quantity("float_p", "gm") + quantity("float_p", "gmb"), quantity("float_p", "gds"))
    v_p, v_n = first_stage(gm_n, gm_p, 1 / r_up, 1 / r_down, floating)

    # Class-AB output stage, driven on both gates
    gm_out_n = quantity("out_n", "gm")
    gm_out_p = quantity("out_p", "gm")
    gm_out = gm_out_n + gm_out_p
    gds_out = quantity("out_n", "gds") + quantity("out_p", "gds")
    gain = (gm_out_p * v_p + gm_out_n * v_n) / gds_out

    # Node capacitances
    c_gate = quantity("out_n", "cgs") + quantity("out_p", "cgs")
    c_fold = quantity("cas_p", "cgs") + quantity("src", "cgs") / 3 + WIRE_CAPACITANCE
    c_one = c_gate + WIRE_CAPACITANCE
    c_out = LOAD_CAPACITANCE
    cc = size["cc"]
    rz = size["rz"]

    # Poles, zero and margin after the two-stage Miller equations
    unity = gm_in / cc
    pole2 = gm_out * cc / (c_one * cc + c_one * c_out + cc * c_out)
    pole3 = gm_cp / c_fold
    pole_rz = 1 / (rz * c_one)
    zero = 1 / (cc * (rz - 1 / gm_out)) if rz * gm_out != 1 else math.inf
    margin = (math.pi / 2 - math.atan(unity / pole2) - math.atan(unity / pole3)
              - math.atan(unity / pole_rz) + math.atan(unity / zero))
    return dict(gain=gain, gain_db=20 * math.log10(gain), gm_in=gm_in, gm_out=gm_out,
                stage1_p=v_p, stage1_n=v_n, ugb_hz=unity / (2 * math.pi),
                pole2_hz=pole2 / (2 * math.pi), pole3_hz=pole3 / (2 * math.pi),
                zero_hz=zero / (2 * math.pi), phase_margin_deg=math.degrees(margin),
                i_out_n=operating["out_n"][0], i_out_p=operating["out_p"][0])
