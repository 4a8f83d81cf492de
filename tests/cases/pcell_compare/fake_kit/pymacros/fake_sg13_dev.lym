<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Stand-in SG13_dev library for the PCell comparison tests</description>
 <category>pymacros</category>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <show-in-menu>false</show-in-menu>
 <interpreter>python</interpreter>
 <text>
import pya


class EmptyMos(pya.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("w", self.TypeString, "Width", default="0.60u")
        self.param("l", self.TypeString, "Length", default="0.45u")
        self.param("ng", self.TypeString, "Number of Gates", default="1")

    def produce_impl(self):
        pass


# Prints a traceback and draws a box, as the kit does when genLayout raises.
class NoisyCap(pya.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("w", self.TypeString, "Width", default="6.99u")
        self.param("l", self.TypeString, "Length", default="6.99u")

    def produce_impl(self):
        print("\033[91m ERROR: Traceback (most recent call last):\033[00m")
        self.cell.shapes(self.layout.layer(36, 0)).insert(pya.Box(0, 0, 5000, 5000))


class StandIn(pya.Library):
    def __init__(self):
        self.description = "Stand-in SG13_dev"
        self.layout().register_pcell("nmosHV", EmptyMos())
        self.layout().register_pcell("cmim", NoisyCap())
        self.register("SG13_dev")


StandIn()
</text>
</klayout-macro>
