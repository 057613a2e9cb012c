<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>stand-in SG13_dev library for the PCell comparison tests</description>
 <category>pymacros</category>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <show-in-menu>false</show-in-menu>
 <interpreter>python</interpreter>
 <text>
# ----------------------------------------------------------------------------
# stand_in.lym : stand-in SG13_dev library without Cont or pmos
# ----------------------------------------------------------------------------
#
# PCELL_PEER_STAND_IN picks the defect: no_cont draws nmos and pmos without
# Cont, no_pmos registers nmos alone.

import os

import pya

DEFECT = os.environ.get("PCELL_PEER_STAND_IN", "no_cont")


class StandIn(pya.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeString, "Width", default="0.15u")
        self.param("l", self.TypeString, "Length", default="0.13u")
        self.param("ng", self.TypeString, "Number of Gates", default="1")

    def produce_impl(self):
        fingers = int(self.ng)
        width = round(float(self.w.rstrip("u")) * 1000) // fingers
        length = round(float(self.l.rstrip("u")) * 1000)
        pitch = 380 + length

        activ = self.layout.layer(1, 0)
        poly = self.layout.layer(5, 0)
        metal = self.layout.layer(8, 0)
        self.cell.shapes(activ).insert(pya.Box(0, 0, fingers * pitch + 300, width))
        for finger in range(fingers):
            x = 340 + finger * pitch
            self.cell.shapes(poly).insert(pya.Box(x, -180, x + length, width + 180))
        for column in range(fingers + 1):
            x = 70 + column * pitch
            self.cell.shapes(metal).insert(pya.Box(x, 0, x + 160, width))


class StandInLibrary(pya.Library):

    def __init__(self):
        self.description = "stand-in SG13_dev"
        self.layout().register_pcell("nmos", StandIn())
        if DEFECT != "no_pmos":
            self.layout().register_pcell("pmos", StandIn())
        self.register("SG13_dev")


StandInLibrary()
</text>
</klayout-macro>
