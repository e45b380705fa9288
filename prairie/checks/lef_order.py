from . import CheckError, Result

NAME = "lef_order"


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise CheckError("cannot read: %s" % (error.strerror or error))
    except (UnicodeError, ValueError) as error:
        raise CheckError("cannot read: %s" % error)


def _statements(text):
    # Continuations join the last statement before them, past blank and comment lines, as ngspice does.
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise CheckError("line %d: continuation with no line to continue" % number)
            statements[-1][1].extend(" ".join(words)[1:].split())
            continue
        statements.append((number, words))
    return statements


def subckt_ports(text, cell):
    """Ports of `.subckt cell`, in order."""
    found = [(number, words) for number, words in _statements(text)
             if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell]
    if not found:
        raise CheckError("no .subckt %s" % cell)
    if len(found) > 1:
        raise CheckError(".subckt %s defined twice, at lines %d and %d" % (cell, found[0][0], found[1][0]))

    number, words = found[0]
    ports = []
    for word in words[2:]:
        if word.lower() == "params:" or "=" in word:
            break
        if word in ports:
            raise CheckError("line %d: port %s listed twice in .subckt %s" % (number, word, cell))
        ports.append(word)
    if not ports:
        raise CheckError("line %d: .subckt %s has no ports" % (number, cell))
    return ports


def macro_pins(text, cell):
    """Pin names of `MACRO cell`, in order."""
    pins = []
    macro_line = pin_line = None
    state = "outside"
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        keyword = words[0].upper()
        name = words[1] if len(words) > 1 else None

        # OTHER MACROS AND LIBRARY STATEMENTS
        if state == "outside":
            if keyword == "MACRO" and name == cell:
                if macro_line is not None:
                    raise CheckError("MACRO %s defined twice, at lines %d and %d" % (cell, macro_line, number))
                macro_line = number
                state = "macro"
            continue

        # INSIDE THE PIN
        if state == "pin":
            pin = pins[-1]
            if keyword == "END" and name == pin:
                state = "macro"
            elif keyword in ("PIN", "MACRO") or (keyword == "END" and name is not None):
                raise CheckError("PIN %s at line %d is not closed by END %s before line %d"
                                 % (pin, pin_line, pin, number))
            continue

        # INSIDE THE MACRO
        if keyword == "PIN":
            if name is None:
                raise CheckError("line %d: PIN without a name in MACRO %s" % (number, cell))
            if name in pins:
                raise CheckError("line %d: PIN %s appears twice in MACRO %s" % (number, name, cell))
            pins.append(name)
            pin_line = number
            state = "pin"
        elif keyword == "END" and name == cell:
            state = "outside"
        elif keyword == "MACRO" or (keyword == "END" and name is not None):
            raise CheckError("MACRO %s at line %d is not closed by END %s before line %d"
                             % (cell, macro_line, cell, number))

    if macro_line is None:
        raise CheckError("no MACRO %s" % cell)
    if state == "pin":
        raise CheckError("PIN %s at line %d is not closed by END %s" % (pins[-1], pin_line, pins[-1]))
    if state == "macro":
        raise CheckError("MACRO %s at line %d is not closed by END %s" % (cell, macro_line, cell))
    return pins


def first_difference(ports, pins):
    """The first place where the LEF pins leave the subckt ports, or None when they are equal."""
    for index in range(max(len(ports), len(pins))):
        port = ports[index] if index < len(ports) else None
        pin = pins[index] if index < len(pins) else None
        if port == pin:
            continue
        if pin is None or (port not in pins and pin in ports):
            return "LEF lacks pin %s, subckt port %d" % (port, index + 1)
        if port is None or (pin not in ports and port in pins):
            return "LEF has extra pin %s at position %d" % (pin, index + 1)
        return "position %d holds LEF pin %s but subckt port %s" % (index + 1, pin, port)
    return None


def check(spice_path, lef_path, cell):
    try:
        try:
            ports = subckt_ports(read(spice_path), cell)
        except CheckError as error:
            raise CheckError("%s: %s" % (spice_path, error))
        try:
            pins = macro_pins(read(lef_path), cell)
        except CheckError as error:
            raise CheckError("%s: %s" % (lef_path, error))
    except CheckError as error:
        return Result(NAME, cell, False, str(error))

    difference = first_difference(ports, pins)
    if difference:
        return Result(NAME, cell, False, difference)
    return Result(NAME, cell, True, "%d pins in subckt order" % len(pins))
