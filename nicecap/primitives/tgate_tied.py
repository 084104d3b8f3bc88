from .tgate import PARAMS, draw_switch

NAME = "tgate_tied"
SYMBOL = "tgate_tied.sym"
PORTS = ["a", "b", "en", "enb", "vss"]


def draw(name, **values):
    return draw_switch(name, values, tied=True)
