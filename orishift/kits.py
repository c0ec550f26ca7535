from dataclasses import dataclass
import importlib
import os
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One kit device flavour as the tool uses it."""

    model: str  # model or subcircuit name in the kit's ngspice library
    polarity: str  # "n" or "p"
    primitive: str  # attribute name in the kit's Hdl21 primitives
    min_w: float  # um
    min_l: float  # um


@dataclass(frozen=True)
class FitDevice:
    """One device geometry that the alpha-power fit covers, with the supplies it sees."""

    name: str
    role: str
    w: float  # um, one finger
    l: float  # um
    gate: str  # "vddl" or "vddh", the gate swing
    drain: str  # "vddl" or "vddh", the supply the drain swings from


@dataclass(frozen=True)
class Kit:
    name: str
    vddh: float
    vddl: float
    processes: tuple
    devices: dict  # role -> Device
    pdk_dir: str
    library: str  # model library, relative to the kit's folder
    section: str  # library section of a process corner
    mismatch_section: str  # the same with the kit's mismatch draws
    hdl21_module: str
    params_class: str
    finger_key: str
    micro: bool  # Hdl21 parameters in metres rather than um
    fit_devices: tuple
    shift_param: str  # model-card multiplier of the shift, or "" for the delvto instance parameter
    shift_vfbo: float  # V; magnitude of the flat-band voltage that shift_param scales
    init: tuple = ()  # .spiceinit lines, with {kit_dir}
    row_pitch: float = 2.0  # um, the bit cell's row, which the converter row must match
    row_overhead: float = 1.45  # um of the row taken by rails, tracks and gate contacts
    diffusion: float = 0.0  # um of drain and source diffusion that the netlists give a finger, 0 where the model derives it

    @property
    def row_widest(self):
        """Widest finger that fits the row, um."""
        return round(self.row_pitch - self.row_overhead, 4)

    def device(self, role):
        try:
            return self.devices[role]
        except KeyError:
            raise KitError(f"kit {self.name} has no device for role '{role}'") from None

    def pdk_root(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit's models cannot be found")
        return Path(root)

    def library_path(self):
        return self.pdk_root() / self.pdk_dir / self.library

    def model_lines(self, process):
        if process not in self.processes:
            raise KitError(f"kit {self.name} has no process corner '{process}'")
        return [f".lib {self.library_path()} {self.section.format(process=process)}"]

    def mismatch_lines(self, process):
        if process not in self.processes:
            raise KitError(f"kit {self.name} has no process corner '{process}'")
        return [f".lib {self.library_path()} {self.mismatch_section.format(process=process)}"]

    def spice_init(self):
        return [line.format(kit_dir=self.pdk_root() / self.pdk_dir) for line in self.init]

    def shifted(self, role):
        """True where the V_TH,LOW shift reaches the role's device: every device of the stack's model."""
        return self.device(role).model == self.device("stack").model

    def instance(self, name, role, d, g, s, b, w, l, junctions=False):
        """One single-finger kit device as a SPICE line, sizes in um; junctions adds the netlists' diffusion."""
        model = self.device(role).model
        unit = "u" if self.micro else ""
        line = f"x{name} {d} {g} {s} {b} {model} w={w}{unit} l={l}{unit} {self.finger_key}=1"
        if junctions and self.diffusion:
            area, perimeter = w * self.diffusion, 2 * (w + self.diffusion)
            line += f" ad={area:.5g} as={area:.5g} pd={perimeter:.5g} ps={perimeter:.5g}"
        return line

    def hdl21_pdk(self):
        return importlib.import_module(self.hdl21_module)

    def mos_params(self, w, l, multiplier=1):
        """Hdl21 parameters of single-finger devices in parallel, sizes in um."""
        if self.micro:
            from hdl21.prefix import Prefix, Prefixed

            w, l = Prefixed.new(w, Prefix.MICRO), Prefixed.new(l, Prefix.MICRO)
        params = getattr(self.hdl21_pdk(), self.params_class)
        # The SKY130 cards scale each instance's mismatch draw by 1 / sqrt(mult), not by m, so mult
        # carries the finger count too; otherwise one draw would move every finger of a device alike.
        scaled = {"mult": multiplier} if "mult" in getattr(params, "__dataclass_fields__", {}) else {}
        return params(w=w, l=l, m=multiplier, **scaled, **{self.finger_key: 1})


# DEVICE ROLES
# stack     converter pull-down inputs, gated at VDDL swing
# vddl_n/p  predecoder and other VDDL logic
# vddh_n/p  load, bypass, driver and periphery at VDDH
# cell_n/p  bit cell

_SKY130_N = Device("sky130_fd_pr__nfet_01v8", "n", "NMOS_1p8V_STD", 0.42, 0.15)
_SKY130_NLVT = Device("sky130_fd_pr__nfet_01v8_lvt", "n", "NMOS_1p8V_LOW", 0.42, 0.15)
_SKY130_P = Device("sky130_fd_pr__pfet_01v8", "p", "PMOS_1p8V_STD", 0.42, 0.15)
_SKY130_PLVT = Device("sky130_fd_pr__pfet_01v8_lvt", "p", "PMOS_1p8V_LOW", 0.42, 0.35)
_SG13_N = Device("sg13_lv_nmos", "n", "LV_NMOS", 0.15, 0.13)
_SG13_P = Device("sg13_lv_pmos", "p", "LV_PMOS", 0.15, 0.13)

KITS = {
    "sky130": Kit(
        name="sky130",
        vddh=1.8,
        vddl=0.9,
        processes=("tt", "ss", "ff", "sf", "fs"),
        devices={
            "stack": _SKY130_NLVT,
            "vddl_n": _SKY130_NLVT,
            "vddl_p": _SKY130_PLVT,
            "vddh_n": _SKY130_N,
            "vddh_p": _SKY130_P,
            "cell_n": _SKY130_N,
            "cell_p": _SKY130_P,
        },
        pdk_dir="sky130A",
        library="libs.tech/combined/sky130.lib.spice",
        section="{process}",
        mismatch_section="{process}_mm",
        hdl21_module="sky130_hdl21",
        params_class="Sky130MosParams",
        finger_key="nf",
        micro=False,
        fit_devices=(
            FitDevice("stack", "stack", 0.55, 0.15, "vddl", "vddh"),
            FitDevice("vddl_n", "vddl_n", 0.55, 0.15, "vddl", "vddl"),
            FitDevice("vddl_p", "vddl_p", 0.55, 0.35, "vddl", "vddl"),
            FitDevice("vddh_n", "vddh_n", 0.55, 0.15, "vddh", "vddh"),
            FitDevice("vddh_p", "vddh_p", 0.55, 0.15, "vddh", "vddh"),
            FitDevice("load", "vddh_p", 0.55, 0.50, "vddh", "vddh"),
            FitDevice("keeper", "vddh_p", 0.42, 2.00, "vddh", "vddh"),
            FitDevice("cell_pd", "cell_n", 0.42, 0.15, "vddh", "vddh"),
            FitDevice("cell_access", "cell_n", 0.42, 0.25, "vddh", "vddh"),
            FitDevice("cell_pu", "cell_p", 0.42, 0.30, "vddh", "vddh"),
        ),
        shift_param="",
        shift_vfbo=0.0,
        # The kit's models take no junction without ad and pd, which Hdl21's netlists set from this.
        diffusion=0.29,
    ),
    "sg13g2": Kit(
        name="sg13g2",
        vddh=1.2,
        vddl=0.6,
        processes=("tt", "ss", "ff", "sf", "fs"),
        devices={
            "stack": _SG13_N,
            "vddl_n": _SG13_N,
            "vddl_p": _SG13_P,
            "vddh_n": _SG13_N,
            "vddh_p": _SG13_P,
            "cell_n": _SG13_N,
            "cell_p": _SG13_P,
        },
        pdk_dir="ihp-sg13g2",
        library="libs.tech/ngspice/models/cornerMOSlv.lib",
        section="mos_{process}",
        mismatch_section="mos_{process}_mismatch",
        hdl21_module="ihp_hdl21",
        params_class="IhpMosParams",
        finger_key="ng",
        micro=True,
        fit_devices=(
            FitDevice("stack", "stack", 0.55, 0.13, "vddl", "vddh"),
            FitDevice("vddl_n", "vddl_n", 0.55, 0.13, "vddl", "vddl"),
            FitDevice("vddl_p", "vddl_p", 0.55, 0.13, "vddl", "vddl"),
            FitDevice("vddh_n", "vddh_n", 0.55, 0.13, "vddh", "vddh"),
            FitDevice("vddh_p", "vddh_p", 0.55, 0.13, "vddh", "vddh"),
            FitDevice("load", "vddh_p", 0.55, 0.50, "vddh", "vddh"),
            FitDevice("keeper", "vddh_p", 0.15, 8.00, "vddh", "vddh"),
            FitDevice("cell_pd", "cell_n", 0.30, 0.13, "vddh", "vddh"),
            FitDevice("cell_access", "cell_n", 0.30, 0.20, "vddh", "vddh"),
            FitDevice("cell_pu", "cell_p", 0.30, 0.26, "vddh", "vddh"),
        ),
        # vfbo of sg13_lv_nmos is -0.94312 V times this multiplier, so 0.894 moves V_TH up by about 0.10 V.
        shift_param="sg13g2_lv_nmos_vfbo",
        shift_vfbo=0.94312,
        init=(
            "osdi {kit_dir}/libs.tech/ngspice/osdi/psp103.osdi",
            "osdi {kit_dir}/libs.tech/ngspice/osdi/psp103_nqs.osdi",
        ),
    ),
}


def get_kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}'; known kits: {known}") from None
