"""Template rendering"""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

# Block tags sit on lines of their own and leave no blank line behind, in every generated file
ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                 keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(name, **values):
    """Text of the template of that file name in temper/templates."""
    return ENVIRONMENT.get_template(name).render(**values)
