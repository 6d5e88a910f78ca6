# ------------------------------------------------------------------------
# implants.py    template pSD in place of Magic's
# ------------------------------------------------------------------------

import sys

import klayout.db as db

PSD, ACTIV = (14, 0), (1, 0)


def boxes(text, what):
    """Rectangles from 'x1,y1,x2,y2,...' in um, as a Region in nm."""
    words = [word for word in text.split(",") if word.strip()]
    if len(words) % 4:
        raise ValueError(f"{what}: {len(words)} numbers are no whole number of rectangles")
    try:
        numbers = [round(float(word) * 1000) for word in words]
    except ValueError:
        raise ValueError(f"{what}: '{text}' holds a word that is no number") from None
    region = db.Region()
    for i in range(0, len(numbers), 4):
        x1, y1, x2, y2 = numbers[i:i + 4]
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{what}: rectangle {numbers[i:i + 4]} nm is empty")
        region.insert(db.Box(x1, y1, x2, y2))
    return region.merged()


def main(source, target, name, add, cut):
    layout = db.Layout()
    layout.read(source)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"{source} has a database unit of {layout.dbu} um; the boxes are in nm")
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{source} has no cell {name}")
    psd_index = layout.layer(*PSD)
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
    derived = db.Region(cell.begin_shapes_rec(psd_index))
    drawn = boxes(add, "add") - boxes(cut, "cut")
    if drawn.is_empty():
        raise ValueError("the new pSD is empty")

    # No diffusion may change its type
    p_plus, n_plus = activ & derived, activ - derived
    if not (lost := p_plus - drawn).is_empty():
        raise ValueError(f"P+ Activ at {lost.bbox()} nm would lose its pSD")
    if not (gained := n_plus & drawn).is_empty():
        raise ValueError(f"N+ Activ at {gained.bbox()} nm would gain pSD")

    # Replace the pSD throughout the hierarchy
    # Magic grows pSD around each P+ diffusion, so its edges move from cell to cell and notch
    # where cells abut. The template's band has the same edges in every cell.
    for each in [cell] + [layout.cell(index) for index in cell.called_cells()]:
        each.shapes(psd_index).clear()
    cell.shapes(psd_index).insert(drawn)
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        print("usage: implants.py SOURCE.gds TARGET.gds CELL ADD CUT", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (ValueError, OSError, RuntimeError) as error:
        print(f"implants.py: {error}", file=sys.stderr)
        sys.exit(1)
