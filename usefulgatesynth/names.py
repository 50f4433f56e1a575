# ----------------------------------------------------------------------
# names.py  Reserved names of cells and inputs
# ----------------------------------------------------------------------
from __future__ import annotations

import functools
import os
import re
from pathlib import Path

from usefulgatesynth import tech
from usefulgatesynth.errors import UsefulError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "sg13g2_template.json"

CELL_NAME    = re.compile(r"[a-z][a-z0-9_]*")
MODELS       = "libs.tech/ngspice/models"
INTERNAL_NET = re.compile(r"[NP][0-9]+", re.IGNORECASE)

# GND is kept out because ngspice takes gnd as its ground node
RESERVED_INPUTS = {
    "Y":   "Y is the output of every cell",
    "VDD": "VDD is a supply port of every cell",
    "VSS": "VSS is a supply port of every cell",
    "GND": "ngspice takes GND as its ground node",
}


class NamingError(UsefulError):
    """A cell or input name that is malformed or reserved."""


# ======================================================================
# Verilog keywords
# ======================================================================

# IEEE 1364-2005
VERILOG_2005 = """
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell
    cmos config deassign default defparam design disable edge else end endcase
    endconfig endfunction endgenerate endmodule endprimitive endspecify endtable
    endtask event for force forever fork function generate genvar highz0 highz1
    if ifnone incdir include initial inout input instance integer join large
    liblist library localparam macromodule medium module nand negedge nmos nor
    noshowcancelled not notif0 notif1 or output parameter pmos posedge primitive
    pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos
    real realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1
    scalared showcancelled signed small specify specparam strong0 strong1
    supply0 supply1 table task time tran tranif0 tranif1 tri tri0 tri1 triand
    trior trireg unsigned use uwire vectored wait wand weak0 weak1 while wire
    wor xnor xor
"""

# Added by IEEE 1800 (SystemVerilog)
SYSTEMVERILOG = """
    accept_on alias always_comb always_ff always_latch assert assume before
    bind bins binsof bit break byte chandle checker class clocking const
    constraint context continue cover covergroup coverpoint cross dist do
    endchecker endclass endclocking endgroup endinterface endpackage endprogram
    endproperty endsequence enum eventually expect export extends extern final
    first_match foreach forkjoin global iff ignore_bins illegal_bins implements
    implies import inside int interconnect interface intersect join_any
    join_none let local logic longint matches modport nettype new nexttime null
    package packed priority program property protected pure rand randc randcase
    randsequence ref reject_on restrict return s_always s_eventually s_nexttime
    s_until s_until_with sequence shortint shortreal soft solve static string
    strong struct super sync_accept_on sync_reject_on tagged this throughout
    timeprecision timeunit type typedef union unique unique0 until until_with
    untyped var virtual void wait_order weak wildcard with within
"""

VERILOG_KEYWORDS = frozenset(VERILOG_2005.split()) | frozenset(SYSTEMVERILOG.split())


def is_keyword(name: str) -> bool:
    return name.lower() in VERILOG_KEYWORDS


# ======================================================================
# Kit cells
# ======================================================================

def kit_lef(template: dict | None = None) -> Path:
    """Standard-cell LEF of the kit under $PDK_ROOT."""
    if template is None:
        template = tech.load_template(str(TEMPLATE))
    try:
        source = template["sources"]["lef"]
    except (KeyError, TypeError):
        raise UsefulError(f"{TEMPLATE} names no kit LEF under sources.lef") from None
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / source


@functools.lru_cache(maxsize=4)
def _macros(path: str) -> frozenset[str]:
    names = []
    properties = False
    try:
        with open(path, encoding="utf-8") as handle:
            for line in handle:
                words = line.split()
                # PROPERTYDEFINITIONS declares MACRO properties, not cells
                if words[:1] == ["PROPERTYDEFINITIONS"]:
                    properties = True
                elif words[:2] == ["END", "PROPERTYDEFINITIONS"]:
                    properties = False
                elif words[:1] == ["MACRO"] and len(words) > 1 and not properties:
                    names.append(words[1])
    except FileNotFoundError:
        raise UsefulError(f"kit LEF {path} does not exist") from None
    except OSError as error:
        raise UsefulError(f"cannot read kit LEF {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise UsefulError(f"kit LEF {path} is not UTF-8 text") from None
    if not names:
        raise UsefulError(f"kit LEF {path} holds no MACRO")
    return frozenset(names)


@functools.lru_cache(maxsize=4)
def _subcircuits(folder: str) -> frozenset[str]:
    found = set()
    try:
        files = sorted(Path(folder).glob("*.lib"))
        for path in files:
            for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
                words = line.split()
                if len(words) > 1 and words[0].lower() == ".subckt":
                    found.add(words[1].lower())
    except OSError as error:
        raise UsefulError(f"cannot read the kit models in {folder}: {error.strerror or error}") from None
    if not found:
        raise UsefulError(f"the kit model folder {folder} holds no .subckt")
    return frozenset(found)


def kit_devices(folder: str | Path | None = None) -> frozenset[str]:
    """Subcircuit names of the kit's ngspice models, lower case."""
    if folder is None:
        folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / MODELS
    return _subcircuits(str(folder))


def kit_cells(path: str | Path | None = None) -> frozenset[str]:
    """MACRO names of the kit's standard-cell LEF."""
    return _macros(str(kit_lef() if path is None else path))


def kit_cell(name: str, cells) -> str:
    """The kit cell whose name equals this one without regard to case, or ''."""
    folded = name.casefold()
    return next((cell for cell in sorted(cells) if cell.casefold() == folded), "")


# ======================================================================
# Checks
# ======================================================================

def check_input(name: str) -> None:
    upper = name.upper()
    if upper in RESERVED_INPUTS:
        raise NamingError(f"input {name} is reserved; {RESERVED_INPUTS[upper]}")
    if INTERNAL_NET.fullmatch(name):
        raise NamingError(f"input {name} is reserved; N or P followed by digits names an internal net")
    if is_keyword(name):
        raise NamingError(f"input {name} is reserved; {name.lower()} is a Verilog keyword")


def check_inputs(names) -> None:
    for name in names:
        check_input(name)


def check_cell_name(name: str, cells, devices=None) -> None:
    """Refuse a cell name that is no identifier, a Verilog keyword, a kit cell or a kit device."""
    if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
        raise NamingError(f"cell name {name!r} must be lower-case letters, digits and underscores, "
                          "starting with a letter")
    if is_keyword(name):
        raise NamingError(f"cell name {name} is reserved; {name.lower()} is a Verilog keyword")
    clash = kit_cell(name, cells)
    if clash:
        raise NamingError(f"cell name {name} is reserved; {clash} is a cell of the kit library")
    if name in (kit_devices() if devices is None else devices):
        raise NamingError(f"cell name {name} is reserved; it is a device subcircuit of the kit models")
