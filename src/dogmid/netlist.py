KIT = "sky130_fd_pr__"
# Diffusion beyond the gate on each side of a finger, from poly to the far edge of a contacted source or drain.
DIFFUSION = 0.29


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def junctions(w):
    """Drain and source areas and perimeters of one finger with its own diffusion on each side.

    Without them the models give the junctions no area and nothing clamps a node outside the rails. The kit's
    xhigh_po resistance is an expression of its voltage that turns negative far outside them, and ngspice's
    operating point can then land on states with nodes a volt beyond VDD or VSS."""
    area = number(w * DIFFUSION)
    perimeter = number(2 * (w + DIFFUSION))
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def mos(device):
    """One instance a finger, so that mismatch is drawn finger by finger as in the layout."""
    return [f"X{device.name}_{finger} {device.drain} {device.gate} {device.source} {device.body} {KIT}{device.model} "
            f"w={number(device.w)} l={number(device.l)} {junctions(device.w)}" for finger in range(1, device.fingers + 1)]


def resistor(part):
    ends = [part.ends[0], *(f"{part.name}_{index}" for index in range(1, part.segments)), part.ends[1]]
    return [f"X{part.name}_{index + 1} {ends[index]} {ends[index + 1]} {part.body} {KIT}{part.model} l={number(part.segment_length)}"
            for index in range(part.segments)]


def subckt(name, ports, lines, header):
    return "\n".join([*(f"* {line}" for line in header), f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])
