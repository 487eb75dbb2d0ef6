# Generated sections of a hand-written document


def replace_section(text, begin, end, section):
    """text with the part from begin to end replaced by section; None unless each marker stands once."""
    if text.count(begin) != 1 or text.count(end) != 1:
        return None
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + section + tail
