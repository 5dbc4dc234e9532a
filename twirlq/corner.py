"""The corner that the sign-off command hands to a command bench."""

import os
from dataclasses import dataclass
from pathlib import Path


class CornerError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vddhv: float
    seed: int | None

    @classmethod
    def from_env(cls, environ=None):
        environ = os.environ if environ is None else environ

        def need(key):
            value = environ.get(key, "")
            if not value:
                raise CornerError(f"{key} is not set: run this bench through signoff")
            return value

        def number(key):
            text = need(key)
            try:
                return float(text)
            except ValueError:
                raise CornerError(f"{key} is not a number: {text!r}") from None

        header = Path(need("SIGNOFF_HEADER"))
        netlist = Path(need("SIGNOFF_NETLIST"))
        folder = Path(need("SIGNOFF_DIR"))
        for path in (header, netlist):
            if not path.is_file():
                raise CornerError(f"{path} is missing")
        if not folder.is_dir():
            raise CornerError(f"run folder {folder} is missing")
        seed_text = environ.get("SIGNOFF_SEED", "")
        try:
            seed = int(seed_text) if seed_text else None
        except ValueError:
            raise CornerError(f"SIGNOFF_SEED is not an integer: {seed_text!r}") from None
        return cls(need("SIGNOFF_CORNER"), header, netlist, folder, number("SIGNOFF_VDD"),
                   number("SIGNOFF_VDDHV"), seed)
