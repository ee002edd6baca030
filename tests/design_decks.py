import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_template(template, replacements, folder):
    # Filled in as the design decks' make_decks.sh fill it, with the kit's .spiceinit beside it.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = Path(template).read_text()
    for key, value in replacements.items():
        text = text.replace(key, value)
    (folder / "deck.cir").write_text(text)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    return result.returncode, {name: float(value) for name, value in FIGURE.findall(result.stdout)}
