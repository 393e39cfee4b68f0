"""Hdl21 netlists of the primitives, run in .venv-hdl21."""

from pathlib import Path


def write(module, path, cell, generator, config):
    """Write an Hdl21 module as SPICE under a title line naming its generator."""
    import hdl21 as h

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as out:
        out.write(f"* {cell}: written by {generator} (Hdl21, sky130-hdl21), configuration {config}\n")
        h.netlist(module, out, fmt="spice")
    return f"wrote {path} ({cell}, configuration {config})"


def nets(module, ports):
    """A getter of the module's nets by name: its ports, and signals added on first use."""
    import hdl21 as h

    found = {port: module.add(h.Port(name=port)) for port in ports}

    def net(name):
        if name not in found:
            found[name] = module.add(h.Signal(name=name))
        return found[name]
    return net
