# ==============================================================================
# design.py  sizes of the Osc A ring and its buffer
# ==============================================================================

import dataclasses

from vernal_tick import devices
from vernal_tick.blocks import long_buffer, mim_tile, osc_a_stage
from vernal_tick.primitives import inverter_cell
from vernal_tick.primitives.inverter_cell import Size
from vernal_tick.sizing import wiring as extracted_wiring

# ------------------------------------------------------------------------------
# Fixed values
# ------------------------------------------------------------------------------

STAGES        = 5
LOADED_NODES  = 4
MIM_MODEL     = "sky130_fd_pr__cap_mim_m3_1"
MIM_MIN_UM    = 1.0
OUT_LOAD_F    = 10e-15
LOAD_RULE     = 1.5

# Wiring of the ring nodes, from the extracted block's committed table
WIRING        = extracted_wiring.model_wiring(extracted_wiring.read_table())

# Block area, um2: the limit and the planning budget of each part
AREA_LIMIT_UM2   = 5000.0
STAGES_BUDGET    = 2300.0
LOADS_BUDGET     = 200.0
BUFFER_BUDGET    = 300.0
ROUTING_UM2      = 1000.0
MIM_MARGIN_UM    = 1.0


@dataclasses.dataclass(frozen=True)
class Mim:
    w: float
    l: float

    def __post_init__(self):
        for name, value in (("w", self.w), ("l", self.l)):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value < MIM_MIN_UM:
                raise devices.SizeError(f"MIM {name} {value!r} um is under the {MIM_MIN_UM} um minimum")
            if abs(value * 200 - round(value * 200)) > 1e-6:
                raise devices.SizeError(f"MIM {name} {value} um is off the 5 nm grid")


@dataclasses.dataclass(frozen=True)
class Design:
    """Device sizes of one stage, the buffer columns and the MIM load on four nodes."""
    header: Size
    pull_up: Size
    starve: Size
    pull_down: Size
    buffer_up: Size
    buffer_down: Size
    load: Mim
    wiring: extracted_wiring.Wiring = WIRING

    def stage_devices(self):
        regions = inverter_cell.regions(self.pull_up, self.pull_down, header=self.header,
                                        starve=self.starve, starved_at="output")
        return [device for region in regions for device in region.devices]

    def ring_wiring_f(self):
        return self.wiring.ring_f(self.starve.nf)

    def buffer_wiring_f(self):
        return self.wiring.buffer_node_f(self.starve.nf)

    def buffer_devices(self):
        regions = inverter_cell.regions(self.buffer_up, self.buffer_down)
        return [device for region in regions for device in region.devices]

    def validate(self, cache=None):
        """Size rules and model range of every device, at all five corners."""
        for device in self.stage_devices() + self.buffer_devices():
            devices.validate(device.model, device.w, device.l, device.nf, cache=cache)

    def label(self):
        return (f"starve {self.starve.nf}x{self.starve.w:g}/{self.starve.l:g}, "
                f"switch P {self.pull_up.w:g}/{self.pull_up.l:g} N {self.pull_down.w:g}/{self.pull_down.l:g}, "
                f"buffer P {self.buffer_up.series}x{self.buffer_up.w:g}/{self.buffer_up.l:g} "
                f"N {self.buffer_down.series}x{self.buffer_down.w:g}/{self.buffer_down.l:g}, "
                f"load {self.load.w:g}x{self.load.l:g} um")


# ------------------------------------------------------------------------------
# Centred sizes
# ------------------------------------------------------------------------------

# MIM load of each of the four ring nodes that do not drive the buffer
LOAD = Mim(w=mim_tile.W, l=mim_tile.L)


def centred():
    """The sizes that the cells carry."""
    return Design(header=osc_a_stage.HEADER, pull_up=osc_a_stage.PULL_UP, starve=osc_a_stage.STARVE,
                  pull_down=osc_a_stage.PULL_DOWN, buffer_up=long_buffer.PULL_UP,
                  buffer_down=long_buffer.PULL_DOWN, load=LOAD)
