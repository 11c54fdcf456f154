"""Is the committed layout picture of a GDS up to date?

  python verify/png_stale.py X.gds docs/img/layout_X.png

Compares the SHA-256 of the GDS with the `gds-sha256` tEXt chunk that verify/png.py writes into the
PNG. Prints one line; exits 0 when they agree, 1 when the PNG is stale (run `make layout-png`).
A stale picture is only a WARNING, never a sign-off failure: the exit code 1 lets a caller see it, and
callers run it as `... || true`.
"""
import hashlib
import struct
import sys


def png_text(path):
    data = open(path, "rb").read()
    i, out = 8, {}
    while i < len(data):
        n = struct.unpack(">I", data[i:i + 4])[0]
        kind = data[i + 4:i + 8]
        if kind == b"tEXt":
            k, _, v = data[i + 8:i + 8 + n].partition(b"\0")
            out[k.decode()] = v.decode()
        i += 12 + n
    return out


def main(gds, png):
    want = hashlib.sha256(open(gds, "rb").read()).hexdigest()
    try:
        have = png_text(png).get("gds-sha256")
    except FileNotFoundError:
        have = None
    if have == want:
        print(f"png {png}: up to date with {gds}")
        return 0
    print(f"png_stale: WARNING: {png} is STALE (shows {str(have)[:12]}, layout is {want[:12]}): run make "
          f"layout-png (a warning, not a check: it never fails the sign-off)")
    return 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python verify/png_stale.py X.gds docs/img/layout_X.png")
    sys.exit(main(*sys.argv[1:3]))
