import os
import sys

sys.path.insert(0, root)

from prairie.draw import Drawing, DrawError  # noqa: E402

drawing = Drawing()
try:
    drawing.pcell("nopcell", w="1u")
except DrawError as error:
    print("raised: %s" % error)
    sys.exit(3)
print("no error")
