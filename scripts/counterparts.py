"""Each cell's counterpart in the kit, as the library table names it (keys kit and kit_count)."""

COUNT_WORDS = {2: "two", 3: "three", 4: "four"}


class CounterpartError(Exception):
    pass


def listed(path, entries, cell):
    """The one [[cell]] entry of CELL in the table at PATH."""
    found = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == cell]
    if len(found) != 1:
        raise CounterpartError(f"{path}: cell {cell} is listed {len(found)} times, expected once")
    return found[0]


def counterpart(path, entry):
    """The kit cell that the entry names, and how many of it stand in parallel."""
    kit = entry.get("kit")
    if not isinstance(kit, str) or not kit:
        raise CounterpartError(f"{path}: cell {entry.get('name')} has no kit key naming its counterpart in the kit")
    count = entry.get("kit_count", 1)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise CounterpartError(f"{path}: kit_count of {entry.get('name')} is {count!r}, not a whole number "
                               "of at least 1")
    return kit, count


def in_words(count):
    return COUNT_WORDS.get(count, str(count))
