"""Initial state of the read path's drawn strip."""

ROWS = 16
COLUMNS = 4
# the read path's column under test is the strip's last, column 15 of the macro
FARTHEST_ROW = 15


def initial_cards(prefix, read_row_data, other_rows_data, high="{vdd}", rows=None):
    """.ic cards that store data in every cell of the strip.

    The read rows (a {row: bit} map) hold their bit in all four columns, so the
    column under test has neighbours that read the same data; every other row
    holds other_rows_data. prefix is the strip's instance path, for instance
    xdut.xcore.xstrip, whose extraction names a cell's nodes xr{row}c{column}_q."""
    level = {0: "0", 1: high}
    cards = []
    for row in range(ROWS) if rows is None else rows:
        bit = read_row_data.get(row, other_rows_data)
        for column in range(COLUMNS):
            cell = f"{prefix}.xr{row}c{column}"
            cards.append(f".ic v({cell}_q)={level[bit]} v({cell}_qb)={level[1 - bit]}")
    return "\n".join(cards)
