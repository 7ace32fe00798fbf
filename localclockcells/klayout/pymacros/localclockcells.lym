<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>localclockcells PCell library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text>
# Registers the library "localclockcells". The folder that holds the package is
# appended, so an install for another Python than KLayout's own is found too.
import os
import sys

root = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
if root not in sys.path:
    sys.path.append(root)
import localclockcells
</text>
</klayout-macro>
