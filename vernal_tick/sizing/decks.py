# ==============================================================================
# decks.py  ngspice decks of one sizing point
# ==============================================================================

import dataclasses

from vernal_tick.sizing.design import MIM_MODEL

ABSTOL     = "1e-16"
OPTIONS    = f"gmin=1e-18 abstol={ABSTOL}"
END_MARKER = "sizing_point_end"

# ------------------------------------------------------------------------------
# Sweeps and capacitance levels
# ------------------------------------------------------------------------------

TRANSFER_STEP = 0.001
PULL_UP_STEP  = 0.002
NODE_STEP     = 0.005
CAP_LEVELS    = 13
AC_HZ         = 1000.0

# The buffer's input ramps over 0.1 s, slow beside its output edge even at
# fs, 0 C, 1.0 V, and loads its output with a MIM of about the bench's 10 fF.
RAMP_S          = 0.1
OUT_LOAD_MIM_UM = 2.08
CHARGE_FILE     = "buffer_charge"
CHARGE_VECTORS  = ("v(in_q)", "i(vin_q)")

# file, swept source, step, vectors written after the sweep value
SWEEPS = (
    ("transfer",    "vin_t",   TRANSFER_STEP, ("v(out_t)", "i(vdd_t)")),
    ("pull_up",     "vin_u",   PULL_UP_STEP,  ("i(vout_u)",)),
    ("ring_node",   "vnode_r", NODE_STEP,     ("i(vnode_r)", "i(vdd_r)")),
    ("buffer_node", "vnode_b", NODE_STEP,     ("i(vnode_b)", "i(vdd_b)")),
    ("buffer",      "vin_f",   TRANSFER_STEP, ("v(out_f)", "i(vdd_f)")),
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
        return [round(self.vdd * k / (CAP_LEVELS - 1), 6) for k in range(CAP_LEVELS)]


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


def point_deck(design, point, library):
    vdd = f"{point.vdd:g}"
    half = f"{point.vdd / 2:g}"
    load = f"{MIM_MODEL} w={_um(design.load.w)} l={_um(design.load.l)}"
    levels = " ".join(f"{level:g}" for level in point.levels())

    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for file, source, step, vectors in SWEEPS:
        control += [f"dc {source} 0 {vdd} {step:g}", f"wrdata {file}.txt {' '.join(vectors)}"]

    # The pA sweeps need abstol 1e-16, but under it the ramp's time steps can
    # stall (seen at sf, 0 C, 1.8 V with a 3.3 um buffer). The ramp's charge
    # is the same at 1e-12, so the ramp alone runs there.
    control += ["option abstol=1e-12",
                f"tran {RAMP_S / 4000:g} {RAMP_S:g} 0 {RAMP_S / 1000:g}",
                f"wrdata {CHARGE_FILE}.txt {' '.join(CHARGE_VECTORS)}",
                f"option abstol={ABSTOL}"]

    # The ac sources of the four sections excite disjoint nets, so one ac run
    # gives every capacitance at a level.
    omega = f"(2*pi*{AC_HZ:g})"
    control += [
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
        f'echo "{END_MARKER}"',
        "quit",
    ]

    return "\n".join([
        f"* sizing point {point.corner} {point.temperature:g} C {vdd} V: {design.label()}",
        f".lib {library} {point.corner}",
        f".options {OPTIONS}",
        f".temp {point.temperature:g}",
        "",
        subcircuit("vt_stage", design.stage_devices()),
        subcircuit("vt_buffer", design.buffer_devices()),
        "",
        "* stage transfer",
        f"vdd_t sup_t 0 {vdd}",
        "vin_t in_t 0 0",
        "xt in_t out_t sup_t 0 vt_stage",
        "",
        "* stage pull-up with its output held at mid-supply",
        f"vdd_u sup_u 0 {vdd}",
        "vin_u in_u 0 0",
        f"vout_u out_u 0 {half}",
        "xu in_u out_u sup_u 0 vt_stage",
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
        "vin_f in_f 0 0",
        "xf in_f out_f sup_f 0 vt_buffer",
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
        "",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])
