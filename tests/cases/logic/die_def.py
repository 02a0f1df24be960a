"""DEF text of a routed trim_ctrl cut down to the lines that the die area reader uses."""

HEADER = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN trim_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
"""


def die_def(*points):
    """A DEF whose DIEAREA is the given (x, y) points in database units."""
    corners = " ".join(f"( {x} {y} )" for x, y in points)
    return HEADER + f"DIEAREA {corners} ;\nEND DESIGN\n"
