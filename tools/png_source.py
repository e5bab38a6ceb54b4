"""The source stamp of a generated PNG: a tEXt chunk naming the generator's input and its hash."""

import hashlib
import struct
import zlib
from pathlib import Path

SIGNATURE = b"\x89PNG\r\n\x1a\n"
KEY = b"Source"


class StampError(Exception):
    pass


def source_digest(path):
    return f"{Path(path).name} sha256 {hashlib.sha256(Path(path).read_bytes()).hexdigest()}"


def chunks(data):
    if not data.startswith(SIGNATURE):
        raise StampError("not a PNG file")
    position = len(SIGNATURE)
    while position < len(data):
        if position + 8 > len(data):
            raise StampError("truncated chunk header")
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        end = position + 12 + length
        if end > len(data):
            raise StampError(f"truncated {kind!r} chunk")
        body = data[position + 8:position + 8 + length]
        if struct.unpack(">I", data[end - 4:end])[0] != zlib.crc32(kind + body):
            raise StampError(f"bad CRC in the {kind!r} chunk")
        yield position, kind, body
        position = end


def stamp(png, text):
    """Rewrites png with one Source chunk holding text, just before IEND."""
    data = Path(png).read_bytes()
    kept, iend = [], None
    for position, kind, body in chunks(data):
        if kind == b"IEND":
            iend = position
        elif not (kind == b"tEXt" and body.split(b"\0", 1)[0] == KEY):
            kept.append(data[position:position + 12 + len(body)])
    if iend is None:
        raise StampError("no IEND chunk")
    body = KEY + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I4s", len(body), b"tEXt") + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    Path(png).write_bytes(SIGNATURE + b"".join(kept) + chunk + data[iend:])


def read_stamp(png):
    for _, kind, body in chunks(Path(png).read_bytes()):
        if kind == b"tEXt" and body.split(b"\0", 1)[0] == KEY:
            return body.split(b"\0", 1)[1].decode("latin-1")
    raise StampError(f"{png} has no Source chunk")
