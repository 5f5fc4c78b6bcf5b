import re

PLAIN = re.compile(r"[A-Za-z0-9_./:+=@%,-]")


def tcl_word(text):
    """The text as one Tcl word in plain ASCII, with every other character escaped.

    A non-ASCII letter is written as its code point. Yosys 0.69 runs Tcl with Latin-1 as its system encoding
    but hands Tcl's own UTF-8 text to the file system, so a letter read from the environment or from a UTF-8
    script arrives there encoded twice. An escaped code point reads the same in every encoding.
    """
    text = str(text)
    if not text:
        return "{}"
    word = []
    for character in text:
        if PLAIN.fullmatch(character):
            word.append(character)
        elif " " <= character <= "~":
            word.append("\\" + character)
        elif ord(character) <= 0xFFFF:
            word.append(f"\\u{ord(character):04x}")
        else:
            word.append(f"\\U{ord(character):08x}")
    return "".join(word)


def tcl_list(texts):
    return " ".join(tcl_word(text) for text in texts)
