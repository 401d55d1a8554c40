import numpy as np
from laygo2.object.physical import Instance, Pin, Rect

from .layers import drawing, pin as pin_layer
from .technology import RESOLUTION, VIA_LIBRARY


def snap(value):
    """Round up to an even number of grid steps, so a centred shape stays on the grid."""
    return int(-(-value // (2 * RESOLUTION)) * 2 * RESOLUTION)


def rect(design, layer, x0, y0, x1, y1):
    design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=drawing(layer)))


def add_pin(design, name, layer, x0, y0, x1, y1):
    design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=pin_layer(layer), netname=name, name=name))


def via(design, name, x, y):
    """One via cell (via1 to via4) centred on (x, y)."""
    design.append(Instance(xy=np.array([x, y]), libname=VIA_LIBRARY, cellname=name,
                           name=f"{name}_{len(design.instances)}"))


def box(instance, pin):
    """Bounding box of an instance's pin in nm."""
    (x0, y0), (x1, y1) = instance.pins[pin].bbox
    return int(x0), int(y0), int(x1), int(y1)


def centre_x(instance, pin):
    x0, _, x1, _ = box(instance, pin)
    return (x0 + x1) // 2
