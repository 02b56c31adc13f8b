import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WRAPPER = "benches/cosim/mdll_cosim.sv"
BRIDGE_DELAY = 20e-12
COSIM_DELAY = 10e-12
PRESETS = {"mid": 0, "lo": 1, "hi": 2}

# macro pins in the order of the wrapper's vectors, most significant bit first
INPUTS = ["setup", "ref_clk_l", "sign_l", "win_l"]
OUTPUTS = ["b4", "b3", "b2", "b1", "b0", "en_line", "en_pfd", "clr", "pump_en", "pre_lo", "pre_mid", "pre_hi",
           "bias_en", "lock", "state2", "state1", "state0"]
SETUP_EDGES = 12


class CosimError(Exception):
    pass


def build(folder, parameters, rtl=None):
    # vlnggen names the library after the first file ending in .v, so with SystemVerilog
    # sources it writes .so and the library is renamed here
    folder.mkdir(parents=True, exist_ok=True)
    logic = sorted(Path(rtl or ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "mdll_ctrl.sv" for path in logic):
        raise CosimError(f"{rtl or ROOT / 'rtl'}: no mdll_ctrl.sv")
    files = [str(ROOT / WRAPPER), *map(str, logic)]
    arguments = ["ngspice", "vlnggen", "--", "-Wno-fatal", "--top-module", "mdll_cosim",
                 *(f"-G{name}={value}" for name, value in parameters.items()), *files]
    with open(folder / "build.log", "w") as log:
        result = subprocess.run(arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "build.log").read_text(errors="replace")
    built = folder / ".so"
    if result.returncode != 0 or "%Error" in text or not built.is_file():
        raise CosimError(f"{folder / 'build.log'}: the logic did not build")
    library = folder / "mdll_cosim.so"
    built.replace(library)
    return library


def bridge_lines(vdd, library):
    # a burst of setup clocks at time zero takes the logic out of reset and writes its registers
    pulses = []
    for index in range(SETUP_EDGES):
        rise = 4e-12 + 10e-12 * index
        pulses += [(rise, 0), (rise + 1e-12, vdd), (rise + 5e-12, vdd), (rise + 6e-12, 0)]
    setup = " ".join(f"{t:.4g} {v:g}" for t, v in [(0, 0)] + pulses)
    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUTS)
    analog_out = " ".join(f"s_{name}" for name in OUTPUTS)
    return [
        f"Vsetup setup 0 pwl({setup})",
        f"Aread [{' '.join(INPUTS)}] [{digital_in}] reader",
        f".model reader adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})",
        f"Alogic [{digital_in}] [{digital_out}] logic",
        f".model logic d_cosim(simulation=\"{library}\" delay={COSIM_DELAY:g})",
        f"Awrite [{digital_out}] [{analog_out}] writer",
        f".model writer dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        f"t_rise={BRIDGE_DELAY:g} t_fall={BRIDGE_DELAY:g})",
        *(f"Cs_{name} s_{name} 0 1f" for name in ("lock", "state2", "state1", "state0")),
    ]
