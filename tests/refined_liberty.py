import math
import re


def refined(text, cell, slew_after, load_after):
    """The Liberty text with a slew and a load inserted into every table of the cell, each after the given
    position, at values interpolated from their neighbours."""
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start)
    end = len(text) if end < 0 else end

    def insert(found):
        slews, loads = ([float(field) for field in found.group(k).split(",")] for k in (1, 2))
        rows = [[float(field) for field in row.split(",")] for row in re.findall(r'"([^"]*)"', found.group(3))]
        load = math.sqrt(loads[load_after] * loads[load_after + 1])
        share = (load - loads[load_after]) / (loads[load_after + 1] - loads[load_after])
        rows = [row[:load_after + 1] + [row[load_after] + share * (row[load_after + 1] - row[load_after])]
                + row[load_after + 1:] for row in rows]
        rows.insert(slew_after + 1, [(a + b) / 2 for a, b in zip(rows[slew_after], rows[slew_after + 1])])
        slews.insert(slew_after + 1, (slews[slew_after] + slews[slew_after + 1]) / 2)
        loads.insert(load_after + 1, load)

        def listed(values):
            return ", ".join(map(repr, values))

        quoted = ", ".join('"' + listed(row) + '"' for row in rows)
        return f'index_1("{listed(slews)}");\n index_2("{listed(loads)}");\n values({quoted});'

    body, count = re.subn(r'index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\(((?:\s|"[^"]*"|,|\\)*)\);',
                          insert, text[start:end])
    assert count == 6, f"{count} tables in {cell}"
    return text[:start] + body + text[end:]


def with_index_value(text, index, old, new):
    """The Liberty text with one value of every index_1 or index_2 list changed."""
    changed = re.sub(index + r'\("[^"]*"\)', lambda found: found.group(0).replace(old, new), text)
    assert changed != text, f"no {index} holds {old}"
    return changed
