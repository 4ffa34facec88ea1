"""ngspice runs of the fitting decks and the model decks."""

import os
import pathlib
import re
import shutil
import subprocess

from .netlists import split_top

ROOT = pathlib.Path(__file__).resolve().parents[2]
FIT_DECKS = ROOT / "benches" / "fit"
MODEL_DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "falmix.osdi"

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|cannot open", re.I)


class RunError(RuntimeError):
    """An ngspice run that failed or printed an error."""


class Workspace:
    """One run folder with the corner's header and the cells' netlist."""

    def __init__(self, folder=None, header=None, netlist=None, model_only=False):
        self.folder = pathlib.Path(folder or os.environ["SIGNOFF_DIR"]).resolve()
        if not model_only:
            self.header = pathlib.Path(header or os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = pathlib.Path(netlist or os.environ["SIGNOFF_NETLIST"]).resolve()
            for path in (self.header, self.netlist):
                if not path.is_file():
                    raise RunError(f"{path}: missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        self._write_spiceinit()
        if not model_only:
            (self.folder / "top.spice").write_text(split_top((ROOT / "spice" / "falmix.spice").read_text()))

    def _write_spiceinit(self):
        kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not kit.is_file():
            raise RunError(f"{kit}: missing")
        lines = kit.read_text().splitlines()
        lines.append("set num_threads=1")
        if OSDI.is_file():
            lines.append(f"osdi {OSDI}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, deck, tag, params, netlist=None, outputs=(), decks=FIT_DECKS, card=None):
        """Run deck with params in .param lines; rename its outputs to TAG_NAME. Return the log."""
        setup = [f"* setup of {tag}"]
        if decks == FIT_DECKS:
            setup += [f".include {self.header}", f".include {netlist or self.netlist}",
                      f".include {FIT_DECKS / 'blocks.spice'}", f".include {self.folder / 'top.spice'}"]
        if card:
            setup.append(card)
        for name, value in params.items():
            setup.append(f".param {name}={value}")
            setup.append(f".csparam {name}={{{name}}}")
        (self.folder / "setup.spice").write_text("\n".join(setup) + "\n")
        shutil.copyfile(decks / deck, self.folder / deck)
        if decks == MODEL_DECKS:
            shutil.copyfile(decks / "fixture.spice", self.folder / "fixture.spice")

        # Run one ngspice and refuse any error line
        print(f"running {deck} ({tag})", flush=True)
        log = self.folder / f"{tag}.log"
        # Point HOME at the run folder so that no other .spiceinit is read
        environment = dict(os.environ, HOME=str(self.folder), PDK="ihp-sg13g2")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment, check=False)
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
        if result.returncode != 0 or bad:
            raise RunError(f"{deck} ({tag}) failed, rc {result.returncode}: {' | '.join(bad[:3])}; see {log}")
        for name in outputs:
            source = self.folder / name
            if not source.is_file():
                raise RunError(f"{deck} ({tag}) wrote no {name}")
            source.replace(self.folder / f"{tag}_{name}")
        return text


def echoed(text, name):
    """Value of a 'name = number' line printed by a deck."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise RunError(f"{len(found)} lines of {name} in the log")
    try:
        return float(found[0])
    except ValueError as error:
        raise RunError(f"{name} = {found[0]} is not a number") from error
