# ==============================================================================
# __init__.py: Liberty model, parser, writer and library edits
# ==============================================================================

from ilex_ager.liberty.edit import header, merge
from ilex_ager.liberty.interpolate import interpolate
from ilex_ager.liberty.model import TABLE_KEYS, Attribute, Complex, Group, Item, compare
from ilex_ager.liberty.parser import parse_library, parse_text
from ilex_ager.liberty.writer import format_group, format_statement, write_file

__all__ = [
    "TABLE_KEYS",
    "Attribute",
    "Complex",
    "Group",
    "Item",
    "compare",
    "format_group",
    "format_statement",
    "header",
    "interpolate",
    "merge",
    "parse_library",
    "parse_text",
    "write_file",
]
