from dataclasses import dataclass, field

from .errors import DescriptionError


@dataclass(frozen=True)
class Layer:
    number: int
    datatype: int = 0

    def pair(self):
        return (self.number, self.datatype)


@dataclass(frozen=True)
class Kit:
    name: str
    grid_nm: int
    min_l_nm: int
    min_w_nm: int
    narrow_finger_nm: int          # fingers narrower than this must sit on narrow_step_nm
    narrow_step_nm: int
    models: dict
    resistors: dict                # model: (minimum w, minimum l) in nm
    pcell_library: str
    technology: str
    layers: dict
    pin_datatype: int
    text_datatype: int
    rules: dict = field(default_factory=dict)

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise DescriptionError("layer", "%s has no layer %r" % (self.name, name)) from None

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise DescriptionError("rule", "%s has no rule %r" % (self.name, name)) from None


# IHP SG13G2 1.2 V CORE

SG13G2 = Kit(
    name="ihp-sg13g2",
    grid_nm=5,
    min_l_nm=130,
    min_w_nm=150,
    narrow_finger_nm=300,
    narrow_step_nm=10,
    models={"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"},
    resistors={"rppd": (500, 500), "rhigh": (500, 960)},
    pcell_library="SG13_dev",
    technology="sg13g2",
    layers={
        "Activ": Layer(1), "GatPoly": Layer(5), "Cont": Layer(6), "nSD": Layer(7),
        "Metal1": Layer(8), "Metal2": Layer(10), "pSD": Layer(14), "Via1": Layer(19),
        "Via2": Layer(29), "Metal3": Layer(30), "NWell": Layer(31), "nBuLay": Layer(32),
        "Substrate": Layer(40), "Via3": Layer(49), "Metal4": Layer(50), "Via4": Layer(66), "Metal5": Layer(67), "TEXT": Layer(63),
        "prBoundary": Layer(189),
    },
    pin_datatype=2,
    text_datatype=25,

    # rule values the generators draw to, in nm (layout rules of the kit's DRC deck)
    rules={
        "Act.b": 210,      # Activ space
        "Gat.a": 130,      # GatPoly width
        "Gat.b": 180,      # GatPoly space
        "Gat.c": 180,      # GatPoly extension over Activ
        "Gat.d": 70,       # GatPoly space to Activ
        "Cnt.a": 160,      # Cont size
        "Cnt.b": 180,      # Cont space
        "Cnt.c": 70,       # Activ enclosure of Cont
        "Cnt.d": 70,       # GatPoly enclosure of Cont
        "Cnt.e": 140,      # Cont on GatPoly space to Activ
        "Cnt.f": 110,      # Cont on Activ space to GatPoly
        "M1.a": 160,
        "M1.b": 180,
        "M1.c1": 50,       # Metal1 endcap over Cont
        "M1.d": 90000,     # Metal1 area, nm2
        "V1.a": 190,
        "V1.b": 220,
        "V1.c": 10,        # Metal1 enclosure of Via1
        "V1.c1": 50,       # Metal1 endcap over Via1
        "Vn.a": 190,       # Via2 to Via4
        "Vn.b": 220,
        "Mn.a": 200,       # Metal2 to Metal5 width
        "Mn.b": 210,
        "Mn.c": 5,         # Metal enclosure of the via below
        "Mn.c1": 50,
        "Mn.d": 144000,    # Metal2 to Metal5 area, nm2
        "NW.a": 620,
        "NW.c": 310,       # NWell enclosure of P+ Activ
        "NW.d": 310,       # NWell space to N+ Activ
        "NW.e": 240,       # NWell enclosure of an N+ tie
        "pSD.c": 180,      # pSD enclosure of Activ
        "pSD.d": 180,      # pSD space to N+ Activ
        "NBL.a": 1000,     # ntap1 drawn at least this wide
        "LU.a": 20000,     # P+ in NWell to an N-well tie
        "LU.b": 20000,     # N+ in PWell to a substrate tie
        "ring.w": 300,     # guard ring diffusion: one contact row with Cnt.c on each side
    },
)

KITS = {SG13G2.name: SG13G2}


def kit(name):
    try:
        return KITS[name]
    except (KeyError, TypeError):
        raise DescriptionError("kit", "no kit named %r on this machine (known: %s)" % (name, ", ".join(sorted(KITS)))) from None
