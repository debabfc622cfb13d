"""Read macro sizes from LEF text: one parser for every stage that needs them."""
import re


def lef_sizes(text):
    """{macro: (width, height)} in um, from each MACRO's SIZE line."""
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"^MACRO (\S+)\s*$.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text,
                                 re.S | re.M)}
