def edit_lines(path, changes):
    """Replace text on numbered lines of a copied case, {line number: (old, new)}, each old text present."""
    lines = path.read_text().splitlines()
    for number, (old, new) in changes.items():
        assert old in lines[number - 1]
        lines[number - 1] = lines[number - 1].replace(old, new)
    path.write_text("\n".join(lines) + "\n")
