# ----------------------------------------------------------------------------
# benches.py  Fig. 2c, fan-out and ripple-chain decks
# ----------------------------------------------------------------------------

import argparse
import random
import sys
from pathlib import Path
from string import Template

from exsumma import registry
from exsumma.registry import KIT_TAG

TEMPLATE = Path(__file__).resolve().parents[1] / "benches" / "bench.sp.in"

KIT_ADDER = "exs_ref_fa"
PORTS     = ("CO", "S", "A", "B", "CI", "VDD", "VSS")

INPUTS        = ("A", "B", "CI")
FANOUTS       = (4, 8, 16, 32, 64)
CHAIN_LENGTHS = (4, 8, 16, 32)
CHAIN_SEED    = 2021
RANDOM_VECTORS = 4

FIG2C_HOLD  = 2e-9
FANOUT_HOLD = 10e-9
CHAIN_HOLD  = 20e-9
SOURCE_EDGE = 20e-12

# maximum time step of each kind of bench
STEP = {
    "fig2c":  10e-12,
    "fanout": 20e-12,
    "chain":  20e-12,
}

# The kit reference is the netlist that Yosys maps a one-bit full adder to
# with the kit's typical Liberty (synth, then abc), with its inputs b and ci
# exchanged. Yosys joins a and ci first, so its ci reaches co through two
# cells. The function is symmetric, and the exchange gives the carry the
# one-cell path, as a mapped ripple chain would.
REFERENCE = """
* kit reference adder
.subckt exs_ref_fa CO S A B CI VDD VSS
xg  g  A  B    VDD VSS sg13g2_and2_1
xp  p  A  B    VDD VSS sg13g2_xor2_1
xco CO CI p  g VDD VSS sg13g2_a21o_1
xs  S  CI p    VDD VSS sg13g2_xor2_1
.ends
"""


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def adder(values):
    """Expected S and CO of a code (A, B, CI)."""
    total = sum(values)
    return {"S": total % 2, "CO": int(total >= 2)}


def codes():
    """The eight codes counted up, then every one-input step once (an Euler
    circuit of the cube from 111), first input most significant."""
    counted = [tuple((value >> shift) & 1 for shift in (2, 1, 0)) for value in range(8)]
    unused = {code: [tuple(bit ^ (position == index) for position, bit in enumerate(code)) for index in range(3)]
              for code in counted}
    path, stack = [], [counted[-1]]
    while stack:
        code = stack[-1]
        if unused[code]:
            stack.append(unused[code].pop(0))
        else:
            path.append(stack.pop())
    return counted + path[::-1][1:]


def chain_vectors(bits):
    """(A bits, B bits, CI) of a chain, lowest bit first."""
    ones, zeros = [1] * bits, [0] * bits
    vectors = [
        (ones, zeros, 0), (ones, zeros, 1), (ones, zeros, 0),
        (zeros, ones, 1), (zeros, ones, 0),
        (ones, ones, 0), (zeros, zeros, 1),
    ]
    draw = random.Random(CHAIN_SEED)
    for _ in range(RANDOM_VECTORS):
        a = [draw.randint(0, 1) for _ in range(bits)]
        b = [draw.randint(0, 1) for _ in range(bits)]
        vectors.append((a, b, draw.randint(0, 1)))
    return vectors


def chain_sums(vector):
    """Expected carries c0 to cN and sums of a chain vector."""
    a, b, carry = vector
    carries, sums = [carry], []
    for x, y in zip(a, b):
        sums.append(x ^ y ^ carry)
        carry = int(x + y + carry >= 2)
        carries.append(carry)
    return carries, sums


def pwl(levels, hold):
    """Ideal source through levels of 0 or 1, each held for hold."""
    points = [f"0 {'{vdd}' if levels[0] else 0}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * hold
            points.append(f"{start * 1e9:.4f}n {'{vdd}' if levels[index - 1] else 0}")
            points.append(f"{(start + SOURCE_EDGE) * 1e9:.4f}n {'{vdd}' if levels[index] else 0}")
    return "PWL(" + " ".join(points) + ")"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def drive(node, source):
    """Two sg13g2_inv_1 from an ideal source; the second one on vdut."""
    return [f"xd1_{node} {node}_n {source} vdd  vss sg13g2_inv_1",
            f"xd2_{node} {node}   {node}_n vdut vss sg13g2_inv_1"]


def subject(tag, cells):
    """Subcircuit under test of a bench tag and its port order."""
    if tag == KIT_TAG:
        return KIT_ADDER, PORTS
    found = [cell for cell in cells.values() if cell.tag == tag]
    if not found:
        raise ValueError(f"no cell of the registry has the bench tag {tag}")
    cell = found[0]
    if cell.inverted_in or cell.inverted_out:
        raise ValueError(f"{cell.name} takes {cell.carry_in} and gives {cell.carry_out}, and its Fig. 2c and "
                         "fan-out benches are not written yet")
    return cell.name, registry.ports(cell)


def instance(label, nets, cell, ports):
    """Instance line with each port on the net of its name."""
    return f"{label} {' '.join(nets[port] for port in ports)} {cell}"


def fig2c(tag, cells):
    sequence = codes()
    cell, ports = subject(tag, cells)
    sources, drives = [], []
    for index, name in enumerate(INPUTS):
        node = name.lower()
        sources.append(f"v{node} {node}_in 0 {pwl([code[index] for code in sequence], FIG2C_HOLD)}")
        drives += drive(node, f"{node}_in")
    return {
        "description": f"Fig. 2c bench of {cell}",
        "sources": sources,
        "drives": drives,
        "cells": [instance("xdut", dict(zip(PORTS, ("co", "s", "a", "b", "ci", "vdut", "vss"))), cell, ports)],
        "loads": ["xls ls s  vdd vss sg13g2_buf_1", "xlc lc co vdd vss sg13g2_buf_1"],
        "saves": ["v(a)", "v(b)", "v(ci)", "v(s)", "v(co)", "i(vdut)"],
        "stop": len(sequence) * FIG2C_HOLD,
        "step": STEP["fig2c"],
    }


def fanout(tag, cells):
    sequence = codes()
    cell, ports = subject(tag, cells)
    sources, drives, instances, loads, saves = [], [], [], [], []
    for index, name in enumerate(INPUTS):
        node = name.lower()
        sources.append(f"v{node} {node}_in 0 {pwl([code[index] for code in sequence], FANOUT_HOLD)}")
    for count in FANOUTS:
        for name in INPUTS:
            node = f"{name.lower()}{count}"
            drives += drive(node, f"{name.lower()}_in")
        nets = {port: f"{port.lower()}{count}" for port in PORTS[:5]}
        instances.append(instance(f"xdut{count}", nets | {"VDD": "vdut", "VSS": "vss"}, cell, ports))
        for output in ("s", "co"):
            for load in range(count):
                loads.append(f"xl{output}{count}_{load} l{output}{count}_{load} {output}{count} vdd vss sg13g2_inv_1")
        saves += [f"v({name}{count})" for name in ("a", "b", "ci", "s", "co")]
    return {
        "description": f"fan-out bench of {cell}, FO4 to FO64",
        "sources": sources,
        "drives": drives,
        "cells": instances,
        "loads": loads,
        "saves": saves,
        "stop": len(sequence) * FANOUT_HOLD,
        "step": STEP["fanout"],
    }


def chain_cells(tag, bits, cells):
    """Subcircuit, port order and carry pins of each bit of a chain, lowest
    first. The cells must pass the carry on with no inverter between them."""
    if tag == KIT_TAG:
        return [(KIT_ADDER, PORTS, "CI", "CO")] * bits
    registry.polarity(cells, tag, bits)
    return [(cell.name, registry.ports(cell), cell.carry_in, cell.carry_out)
            for cell, _ in registry.chain_bits(cells, tag, bits)]


def chain(tag, bits, cells):
    vectors = chain_vectors(bits)
    placed = chain_cells(tag, bits, cells)
    sources, drives, instances, loads = [], [], [], []
    sources.append(f"vc0 c0_in 0 {pwl([vector[2] for vector in vectors], CHAIN_HOLD)}")
    drives += drive("c0", "c0_in")
    for bit in range(bits):
        for name, column in (("a", 0), ("b", 1)):
            sources.append(f"v{name}{bit} {name}{bit}_in 0 {pwl([vector[column][bit] for vector in vectors], CHAIN_HOLD)}")
            drives += drive(f"{name}{bit}", f"{name}{bit}_in")
        cell, ports, carry_in, carry_out = placed[bit]
        nets = {carry_out: f"c{bit + 1}", "S": f"s{bit}", "A": f"a{bit}", "B": f"b{bit}", carry_in: f"c{bit}",
                "VDD": "vdut", "VSS": "vss"}
        instances.append(instance(f"xbit{bit}", nets, cell, ports))
        loads.append(f"xls{bit} ls{bit} s{bit} vdd vss sg13g2_inv_1")
    loads.append(f"xlc lc c{bits} vdd vss sg13g2_inv_1")
    saves = [f"v(c{bit})" for bit in range(bits + 1)] + [f"v(s{bit})" for bit in range(bits)] + ["i(vdut)"]
    names = sorted({cell for cell, *_ in placed})
    return {
        "description": f"{bits}-bit ripple chain of {' and '.join(names)}",
        "sources": sources,
        "drives": drives,
        "cells": instances,
        "loads": loads,
        "saves": saves,
        "stop": len(vectors) * CHAIN_HOLD,
        "step": STEP["chain"],
    }


def bench_names(cells=None):
    """Every bench of the registry, cell by cell, and the kit reference last.
    A chain is listed with its first cell, once every cell of it asks for
    chain benches."""
    cells = registry.load() if cells is None else cells
    chains = {}
    for chain in registry.chains(cells):
        found = registry.members(cells, chain).values()
        if all("chain" in cell.benches for cell in found):
            chains.setdefault(min(found, key=lambda cell: list(cells).index(cell.name)).name, []).append(chain)
    names = []
    for cell in cells.values():
        names += [f"{kind}_{cell.tag}" for kind in ("fig2c", "fanout") if kind in cell.benches]
        for chain in chains.get(cell.name, []):
            names += [f"chain{bits}_{chain}" for bits in CHAIN_LENGTHS]
    names += [f"fig2c_{KIT_TAG}", f"fanout_{KIT_TAG}"] + [f"chain{bits}_{KIT_TAG}" for bits in CHAIN_LENGTHS]
    return names


def parts(name, cells=None):
    """Kind, tag and chain length of a bench name."""
    if name not in bench_names(cells):
        raise ValueError(f"{name}: not a bench of this library")
    kind, tag = name.split("_", 1)
    if kind.startswith("chain"):
        return "chain", tag, int(kind[5:])
    return kind, tag, None


def deck(name, step=None, cells=None):
    cells = registry.load() if cells is None else cells
    kind, tag, bits = parts(name, cells)
    fields = chain(tag, bits, cells) if kind == "chain" else {"fig2c": fig2c, "fanout": fanout}[kind](tag, cells)
    step = fields["step"] if step is None else step
    return Template(TEMPLATE.read_text()).substitute(
        title=fields["description"],
        name=name,
        description=fields["description"],
        reference=REFERENCE if tag == KIT_TAG else "",
        sources="\n".join(fields["sources"]),
        drives="\n".join(fields["drives"]),
        cells="\n".join(fields["cells"]),
        loads="\n".join(fields["loads"]),
        saves=" ".join(fields["saves"]),
        wave="wave.txt",
        step=f"{step * 1e12:g}p",
        stop=f"{fields['stop'] * 1e9:g}n",
    )


# ----------------------------------------------------------------------------
# Runs outside signoff
# ----------------------------------------------------------------------------

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1")


def designs(name, cells=None):
    """Library cells under test in a bench, none for the kit reference."""
    cells = registry.load() if cells is None else cells
    kind, tag, bits = parts(name, cells)
    if tag == KIT_TAG:
        return []
    if kind == "chain":
        return sorted({cell for cell, *_ in chain_cells(tag, bits, cells)})
    return [subject(tag, cells)[0]]


def standalone(name, corner, netlists, step=None, given=None, cells=None):
    """A deck that runs without signoff: the corner's models and the cells
    that signoff extract wrote, kit cells included. given maps a cell to a
    netlist of its own, which is included in place of the extracted one."""
    cells = registry.load() if cells is None else cells
    subcircuits = list(KIT_CELLS) + designs(name, cells)
    given = given or {}
    title, body = deck(name, step, cells).split("\n", 1)
    header = [title, f".lib cornerMOSlv.lib {corner.process}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    for cell in subcircuits:
        netlist = Path(given[cell] if cell in given else Path(netlists) / f"{cell}.spice").resolve()
        if not netlist.is_file():
            raise ValueError(f"{netlist}: no netlist of {cell}; run signoff extract first")
        if f".include {netlist}" not in header:
            header.append(f".include {netlist}")
    return "\n".join(header) + "\n" + body


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsumma.benches")
    parser.add_argument("--out", required=True)
    parser.add_argument("names", nargs="*", help="benches to write (default: all)")
    options = parser.parse_args(argv)
    try:
        names = options.names or bench_names()
        decks = {name: deck(name) for name in names}
    except (ValueError, KeyError, registry.RegistryError) as error:
        print(f"exsumma.benches: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (out / f"{name}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
