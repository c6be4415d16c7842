"""SPICE subcircuits from jinja2 templates."""

import re

import jinja2

_ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("jonlay", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def check_name(name):
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise ValueError(f"{name!r} is not a legal SPICE name")
    return name


def render(template, **values):
    return _ENVIRONMENT.get_template(template).render(**values)


def subcircuit(name, ports, lines, instances=(), title=None):
    """One .subckt from device lines and subcircuit calls."""
    check_name(name)
    for port in ports:
        check_name(port)
    if len(set(ports)) != len(ports):
        raise ValueError(f"subcircuit {name} repeats a port")
    return render("subckt.sp.j2", name=name, ports=list(ports), lines=list(lines),
                  instances=list(instances), title=title)


def unique_subcircuits(texts):
    """Join subcircuit texts, keeping the first of each name."""
    seen, parts = set(), []
    for text in texts:
        for block in re.split(r"(?m)^(?=\.subckt )", text):
            match = re.match(r"\.subckt\s+(\S+)", block)
            if match is None:
                if block.strip():
                    parts.append(block)
                continue
            if match.group(1) in seen:
                continue
            seen.add(match.group(1))
            parts.append(block)
    return "".join(parts)
