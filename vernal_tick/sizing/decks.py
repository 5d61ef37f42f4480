# ==============================================================================
# decks.py  ngspice decks of the sizing points
# ==============================================================================

import dataclasses

from vernal_tick.sizing.design import MIM_MODEL

ABSTOL       = "1e-16"
OPTIONS      = f"gmin=1e-18 abstol={ABSTOL}"
BEGIN_MARKER = "sizing_point_begin"
END_MARKER   = "sizing_point_end"

# ------------------------------------------------------------------------------
# Sweeps and capacitance levels
# ------------------------------------------------------------------------------

TRANSFER_STEP = 0.001
NODE_STEP     = 0.005
CAP_LEVELS    = 13

# The lowest level sits just above 0 V. At 0 V the starved NMOS has no drain
# to source voltage, and which of its ends the model takes as the drain, and so
# how it splits its charge, turned on the last solution before the ac run: the
# ring node read up to 23 % more there in some runs than in others.
CAP_FLOOR_V   = 0.001
AC_HZ         = 1000.0

# The buffer's input ramps over 0.1 s, slow beside its output edge even at
# fs, 0 C, 1.0 V, and loads its output with a MIM of about the bench's 10 fF.
RAMP_S          = 0.1
OUT_LOAD_MIM_UM = 2.08
CHARGE_FILE     = "buffer_charge"
CHARGE_VECTORS  = ("v(in_q)", "i(vin_q)")

SHARED_SOURCE = "vin_s"
SHARED_LAST   = "buffer"

# file, swept source, step, vectors written after the sweep value; the stage
# transfer, the pull-up and the buffer transfer share one input and one sweep
SWEEPS = (
    ("transfer",    SHARED_SOURCE, TRANSFER_STEP, ("v(out_t)", "i(vdd_t)")),
    ("pull_up",     SHARED_SOURCE, TRANSFER_STEP, ("i(vout_u)",)),
    ("buffer",      SHARED_SOURCE, TRANSFER_STEP, ("v(out_f)", "i(vdd_f)")),
    ("ring_node",   "vnode_r",     NODE_STEP,     ("i(vnode_r)", "i(vdd_r)")),
    ("buffer_node", "vnode_b",     NODE_STEP,     ("i(vnode_b)", "i(vdd_b)")),
)


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    temperature: float
    vdd: float

    @property
    def name(self):
        return f"{self.corner}_{self.temperature:g}c_{self.vdd:g}v".replace(".", "p")

    def levels(self):
        return [max(round(self.vdd * k / (CAP_LEVELS - 1), 6), CAP_FLOOR_V) for k in range(CAP_LEVELS)]


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def device_line(device):
    """One kit device, with the junction areas that xschem gives the same device."""
    return (f"X{device.name} {device.d} {device.g} {device.s} {device.b} sky130_fd_pr__{device.model} "
            f"W={_um(device.w * device.nf)} L={_um(device.l)} nf={device.nf} "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'")


def subcircuit(name, mosfets):
    return "\n".join([f".subckt {name} IN OUT VDD VSS"] + [device_line(d) for d in mosfets] + [".ends"])


# ------------------------------------------------------------------------------
# Sources set at each point
# ------------------------------------------------------------------------------

SUPPLY_SOURCES = ("vdd_t", "vdd_u", "vdd_r", "vhi_r", "vdd_rx", "vdd_b", "vhi_b", "vdd_bx", "vdd_q",
                  "vdd_f", "vdd_o", "vdd_g")
HALF_SOURCES   = ("vout_u", "vgate_g", "vgout_g", "vmim_m")
LEVEL_SOURCES  = ("vnode_r", "vnode_b", "vout_o")


def group_name(point):
    """Name of the run that holds every point of a corner."""
    return point.corner


def group_deck(design, points, library):
    """Every temperature and supply of one corner in one deck, so the kit loads once.

    Each point writes its tables into a folder of its own name and prints its
    capacitance lines between its begin and end markers.
    """
    if not points:
        raise ValueError("a deck needs at least one point")
    if len({point.corner for point in points}) != 1:
        raise ValueError(f"points of more than one corner: {[point.name for point in points]}")
    if len(set(points)) != len(points):
        raise ValueError(f"a point is repeated: {[point.name for point in points]}")

    first = points[0]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for point in points:
        control += _point_control(point)
    control += ["quit"]

    return "\n".join([
        f"* sizing model, corner {first.corner}, {len(points)} points: {design.label()}",
        f".lib {library} {first.corner}",
        f".options {OPTIONS}",
        f".temp {first.temperature:g}",
        "",
        *_circuit(design, first.vdd),
        "",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def _point_control(point):
    vdd = f"{point.vdd:g}"
    half = f"{point.vdd / 2:g}"
    folder = point.name
    lines = [f'echo "{BEGIN_MARKER} {point.name}"', f"option temp={point.temperature:g}"]

    # sources back to the values that a deck of this point alone starts from
    lines += [f"alter {source} dc = {vdd}" for source in SUPPLY_SOURCES]
    lines += [f"alter {source} dc = {half}" for source in HALF_SOURCES]
    lines += [f"alter {source} dc = 0" for source in LEVEL_SOURCES + (SHARED_SOURCE,)]
    lines += [f"alter @vin_q[pwl] = [ 0 {vdd} {RAMP_S:g} 0 ]"]

    swept = None
    for file, source, step, vectors in SWEEPS:
        if (source, step) != swept:
            lines.append(f"dc {source} 0 {vdd} {step:g}")
            swept = (source, step)
        lines.append(f"wrdata {folder}/{file}.txt {' '.join(vectors)}")

        # With its input low, the transfer stage's foot floats between two off
        # devices, and at 0 C every later analysis took several times longer to
        # converge. The stage is switched on once its own sweep has run.
        if file == SHARED_LAST:
            lines.append(f"alter {SHARED_SOURCE} dc = {vdd}")

    # The pA sweeps need abstol 1e-16, but under it the ramp's time steps can
    # stall (seen at sf, 0 C, 1.8 V with a 3.3 um buffer). The ramp's charge
    # is the same at 1e-12, so the ramp alone runs there.
    lines += ["option abstol=1e-12",
              f"tran {RAMP_S / 4000:g} {RAMP_S:g} 0 {RAMP_S / 1000:g}",
              f"wrdata {folder}/{CHARGE_FILE}.txt {' '.join(CHARGE_VECTORS)}",
              f"option abstol={ABSTOL}"]

    # The ac sources of the four sections excite disjoint nets, so one ac run
    # gives every capacitance at a level.
    omega = f"(2*pi*{AC_HZ:g})"
    levels = " ".join(f"{level:g}" for level in point.levels())
    lines += [
        f"foreach level {levels}",
        "  alter vnode_r dc = $level",
        "  alter vnode_b dc = $level",
        "  alter vout_o dc = $level",
        f"  ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"  let c_ring = -imag(i(vnode_r))/{omega}",
        f"  let c_buffer = -imag(i(vnode_b))/{omega}",
        f"  let c_out = -imag(i(vout_o))/{omega}",
        f"  let c_gate = -imag(i(vgate_g))/{omega}",
        f"  let c_mim = -imag(i(vmim_m))/{omega}",
        '  echo "cap $level $&c_ring $&c_buffer $&c_out $&c_gate $&c_mim"',
        "end",
        f'echo "{END_MARKER} {point.name}"',
    ]
    return lines


def _circuit(design, vdd_v):
    vdd = f"{vdd_v:g}"
    half = f"{vdd_v / 2:g}"
    load = f"{MIM_MODEL} w={_um(design.load.w)} l={_um(design.load.l)}"
    return [
        subcircuit("vt_stage", design.stage_devices()),
        subcircuit("vt_buffer", design.buffer_devices()),
        "",
        "* stage transfer, and the buffer transfer below, on one swept input",
        "vin_s in_s 0 0",
        f"vdd_t sup_t 0 {vdd}",
        "xt in_s out_t sup_t 0 vt_stage",
        "",
        "* stage pull-up with its output held at mid-supply",
        f"vdd_u sup_u 0 {vdd}",
        f"vout_u out_u 0 {half}",
        "xu in_s out_u sup_u 0 vt_stage",
        "",
        "* ring node: driving stage with its input high, next stage's gates, MIM load",
        f"vdd_r sup_r 0 {vdd}",
        f"vhi_r hi_r 0 {vdd}",
        "vnode_r node_r 0 dc 0 ac 1",
        "xr hi_r node_r sup_r 0 vt_stage",
        f"vdd_rx sup_rx 0 {vdd}",
        "vlow_r low_r 0 0",
        "xr_next node_r low_r sup_rx 0 vt_stage",
        f"xr_load node_r 0 {load}",
        "",
        "* buffer input node: driving stage and next stage's gates; the buffer gates",
        "* come from the charge section below",
        f"vdd_b sup_b 0 {vdd}",
        f"vhi_b hi_b 0 {vdd}",
        "vnode_b node_b 0 dc 0 ac 1",
        "xb hi_b node_b sup_b 0 vt_stage",
        f"vdd_bx sup_bx 0 {vdd}",
        "vlow_b low_b 0 0",
        "xb_next node_b low_b sup_bx 0 vt_stage",
        "",
        "* buffer input charge along a slow fall of its input, output free with the",
        "* bench load, so that the Miller charge of the output edge is counted",
        f"vdd_q sup_q 0 {vdd}",
        f"vin_q in_q 0 pwl(0 {vdd} {RAMP_S:g} 0)",
        "xq in_q out_q sup_q 0 vt_buffer",
        f"xq_load out_q 0 {MIM_MODEL} w={_um(OUT_LOAD_MIM_UM)} l={_um(OUT_LOAD_MIM_UM)}",
        "",
        "* buffer transfer and supply current",
        f"vdd_f sup_f 0 {vdd}",
        "xf in_s out_f sup_f 0 vt_buffer",
        "",
        "* buffer output node with its input low",
        f"vdd_o sup_o 0 {vdd}",
        "vin_o in_o 0 0",
        "vout_o out_o 0 dc 0 ac 1",
        "xo in_o out_o sup_o 0 vt_buffer",
        "",
        "* buffer gates alone, and one MIM load alone",
        f"vdd_g sup_g 0 {vdd}",
        f"vgate_g gate_g 0 dc {half} ac 1",
        f"vgout_g gout_g 0 {half}",
        "xg gate_g gout_g sup_g 0 vt_buffer",
        f"vmim_m mim_m 0 dc {half} ac 1",
        f"xm mim_m 0 {load}",
    ]
