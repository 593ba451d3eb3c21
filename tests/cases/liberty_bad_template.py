"""Damaged Liberty for the sta read test: the first cell's cell_rise refers to
a table template that the library does not define. OpenSTA must say so (the
read test's "no warnings" check has to be able to fail)."""


def damage(text):
    k = text.index("cell_rise (delay_5x5)")
    return text[:k] + "cell_rise (delay_6x6)" + text[k + len("cell_rise (delay_5x5)"):]
