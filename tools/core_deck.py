"""Loop deck of the drawn core alone, made from the whole loop deck"""
import sys

TITLE = "ota_loop OTA and CMFB loop gain of the drawn integrator core, from ideal bias currents"
CORE_ONLY = "*core: "


def core_deck(text):
    """Drop the marked blocks (*> NAME ... *< NAME) and uncomment the *core: lines."""
    lines = text.splitlines()
    if not lines:
        raise ValueError("empty deck")
    out = [TITLE]
    block = None
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("*> "):
            if block is not None:
                raise ValueError(f"line {number}: block {line[3:].strip()} opens inside block {block}")
            block = line[3:].strip()
        elif line.startswith("*< "):
            if line[3:].strip() != block:
                raise ValueError(f"line {number}: {line.strip()} closes no open block")
            block = None
        elif block is not None:
            continue
        elif line.startswith(CORE_ONLY):
            out.append(line[len(CORE_ONLY):])
        else:
            out.append(line)
    if block is not None:
        raise ValueError(f"block {block} is never closed")
    return "\n".join(out) + "\n"


def main(source, target):
    with open(source) as file:
        title, body = core_deck(file.read()).split("\n", 1)
    with open(target, "w") as file:
        file.write(f"{title}\n* made by tools/core_deck.py from {source}, so edit that deck instead\n{body}")
    print(f"core_deck: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: core_deck.py WHOLE_DECK CORE_DECK")
    main(*sys.argv[1:])
