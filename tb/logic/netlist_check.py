"""Structural checks of the synthesised logic: analog controls and clock crossings driven by flip-flops."""

import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "logic" / "netlist"

SOURCES = ["sync2", "gray_counter", "gray_receiver", "dsm", "dtc_code", "regressor", "lms", "trim_loop",
           "monitor", "band_search", "lock_detect", "gain_step", "pump_trim", "sequencer", "regs", "readback",
           "icefield_logic"]

CHECKS = ["registered_outputs", "registered_crossings", "register_reads_in_reference_domain"]

# the register read bus is combinational from reg_address by design, and is read on ref_clk
READ_BUS = "reg_read_data"

# div_clk values that stand still from before their done bit crosses until the next run starts,
# so the done bit qualifies the read
HELD_UNTIL_DONE = ("covariance_plus", "covariance_minus", "gain_total")

FLOP = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_")


class NetlistError(RuntimeError):
    pass


def synthesise(build=BUILD):
    build.mkdir(parents=True, exist_ok=True)
    netlist = build / "icefield_logic.json"
    netlist.unlink(missing_ok=True)
    files = " ".join(f"rtl/{name}.sv" for name in SOURCES)
    script = (f"read_slang -I rtl {files}; hierarchy -top icefield_logic; "
              f"synth -flatten -top icefield_logic; write_json {netlist}")
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=900)
    if done.returncode != 0 or not netlist.exists():
        raise NetlistError(f"yosys did not write the netlist: {done.stdout[-1000:]}{done.stderr[-1000:]}")
    return json.loads(netlist.read_text())


class Netlist:
    def __init__(self, design, top="icefield_logic"):
        if top not in design.get("modules", {}):
            raise NetlistError(f"no module {top} in the netlist")
        module = design["modules"][top]
        self.ports = module["ports"]
        self.cells = module["cells"]
        self.names = {}
        for name, net in module["netnames"].items():
            for bit in net["bits"]:
                self.names.setdefault(bit, []).append(name)
        self.driver = {}
        for cell_name, cell in self.cells.items():
            for port, direction in cell["port_directions"].items():
                if direction == "output":
                    for bit in cell["connections"][port]:
                        self.driver[bit] = cell_name
        self.input_bits = {bit for port in self.ports.values() if port["direction"] == "input"
                           for bit in port["bits"]}

    def port_bits(self, name):
        if name not in self.ports:
            raise NetlistError(f"no port {name}")
        return self.ports[name]["bits"]

    def is_flop(self, cell_name):
        return bool(FLOP.match(self.cells[cell_name]["type"]))

    def clock_of(self, cell_name):
        clock = self.cells[cell_name]["connections"]["C"][0]
        for port in ("ref_clk", "div_clk"):
            if clock in self.port_bits(port):
                return port
        return "another clock"

    def label(self, bit):
        names = sorted(self.names.get(bit, []), key=lambda name: (name.startswith("$"), name.count("."), name))
        return names[0] if names else f"bit {bit}"

    def source_flops(self, bit):
        """Flops and inputs reached backwards from bit through combinational cells."""
        flops, inputs, seen, pending = set(), set(), set(), [bit]
        while pending:
            bit = pending.pop()
            if bit in seen or isinstance(bit, str):
                continue
            seen.add(bit)
            if bit in self.input_bits:
                inputs.add(bit)
                continue
            cell_name = self.driver.get(bit)
            if cell_name is None:
                continue
            if self.is_flop(cell_name):
                flops.add(cell_name)
                continue
            cell = self.cells[cell_name]
            for port, direction in cell["port_directions"].items():
                if direction == "input":
                    pending.extend(cell["connections"][port])
        return flops, inputs


def registered_outputs(netlist):
    """Every output bit but the read bus is the Q of a flip-flop, with no gate between."""
    misses = []
    count = 0
    for name, port in netlist.ports.items():
        if port["direction"] != "output" or name == READ_BUS:
            continue
        for index, bit in enumerate(port["bits"]):
            count += 1
            cell_name = netlist.driver.get(bit)
            if isinstance(bit, str) or cell_name is None or not netlist.is_flop(cell_name):
                misses.append(f"{name}[{index}]")
    return not misses and count > 0, (f"{count} output bits checked, "
                                      + (f"not from a flop: {' '.join(misses)}" if misses else "all from flops"))


def registered_crossings(netlist):
    """The first flop of every synchroniser takes its data straight from a flop of the other clock or an input."""
    misses = []
    stages = 0
    for cell_name, cell in netlist.cells.items():
        if not netlist.is_flop(cell_name):
            continue
        q_bit = cell["connections"]["Q"][0]
        stage = [name for name in netlist.names.get(q_bit, []) if name.endswith(".first")]
        if not stage:
            continue
        stages += 1
        clock = netlist.clock_of(cell_name)
        d_bit = cell["connections"]["D"][0]
        source = netlist.driver.get(d_bit)
        if d_bit in netlist.input_bits:
            continue
        if source is None or isinstance(d_bit, str):
            misses.append(f"{stage[0]} from a constant or no driver")
        elif not netlist.is_flop(source):
            flops, _ = netlist.source_flops(d_bit)
            froms = sorted({netlist.label(netlist.cells[flop]["connections"]["Q"][0]) for flop in flops})
            misses.append(f"{stage[0]} ({clock}) from gates on {', '.join(froms[:6])}")
        elif netlist.clock_of(source) == clock:
            misses.append(f"{stage[0]} from a flop of its own clock")
    return not misses and stages > 0, (f"{stages} synchroniser first stages checked, "
                                       + (f"{len(misses)} not from a flop: {'; '.join(misses)}" if misses
                                          else "all from a flop of the other clock or an input"))


def register_reads(netlist):
    """No div_clk flop reaches the read bus except the values held until their done bit."""
    found = set()
    for bit in netlist.port_bits(READ_BUS):
        flops, _ = netlist.source_flops(bit)
        for flop in flops:
            if netlist.clock_of(flop) != "div_clk":
                continue
            q_names = netlist.names.get(netlist.cells[flop]["connections"]["Q"][0], [])
            if not any(name.split(".")[-1] in HELD_UNTIL_DONE for name in q_names):
                found.add(netlist.label(netlist.cells[flop]["connections"]["Q"][0]))
    return not found, ("the read bus reads div_clk flops only through ref_clk flops, besides the values held "
                       "until their done bit" if not found else
                       f"the read bus reads div_clk flops directly: {', '.join(sorted(found))}")


def run(build=BUILD):
    netlist = Netlist(synthesise(build))
    results = []
    for name, check in zip(CHECKS, (registered_outputs, registered_crossings, register_reads)):
        passed, detail = check(netlist)
        results.append({"name": name, "passed": bool(passed), "detail": detail})
    return results


def main():
    try:
        results = run()
    except (NetlistError, subprocess.SubprocessError, OSError, ValueError, KeyError) as error:
        print(f"netlist check could not run: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"{'pass' if result['passed'] else 'miss'}  {result['name']}: {result['detail']}")
    print(f"failures = {sum(not result['passed'] for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
