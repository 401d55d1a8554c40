from pathlib import Path

import jinja2

from .design import ROOT, um_text

TEMPLATES = ROOT / "templates"


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    env.filters["um"] = um_text
    return env


def render(cell, params, folder, template=None):
    text = environment().get_template(f"{template or cell}.spice.j2").render(**params)
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
