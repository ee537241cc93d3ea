"""Cell generators of the library, one function a cell."""

from .frame import row_cell


def fill(sites):
    def generate():
        return row_cell(f"pc_fill_{sites}", sites).cell
    return generate


GENERATORS = {
    "pc_fill_1": fill(1),
    "pc_fill_2": fill(2),
    "pc_fill_4": fill(4),
}
