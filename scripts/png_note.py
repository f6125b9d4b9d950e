#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  png_note.py
#  Source note carried in a plot's PNG text chunk
# ------------------------------------------------------------------------

import struct
import zlib

SOURCE_KEY = "Source"
PNG_MAGIC  = b"\x89PNG\r\n\x1a\n"


class NoteError(Exception):
    pass


def png_source(path):
    """The source note of a PNG written by plot_common.save(), or None."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.startswith(PNG_MAGIC):
        raise NoteError(f"{path} is not a PNG file")
    position = len(PNG_MAGIC)
    while position + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            if key.decode("latin-1") == SOURCE_KEY:
                return text.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            if key.decode("latin-1") == SOURCE_KEY:
                return zlib.decompress(rest[1:]).decode("latin-1")
        elif kind == b"IEND":
            break
        position += 12 + length
    return None


def add_source(path, note):
    """Write the source note into a PNG that another tool saved, before its IEND chunk."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.startswith(PNG_MAGIC) or data[-12:-8] != b"\0\0\0\0" or data[-8:-4] != b"IEND":
        raise NoteError(f"{path} is not a PNG file ending in IEND")
    if png_source(path) is not None:
        raise NoteError(f"{path} already carries a source note")
    body = SOURCE_KEY.encode("latin-1") + b"\0" + note.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    with open(path, "wb") as handle:
        handle.write(data[:-12] + chunk + data[-12:])
