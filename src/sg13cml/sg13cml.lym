<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>SG13CML PCell library</description>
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
 <text># Register the SG13CML library
import os
import site

# Add the Python environment that holds sg13cml, PDKMaster and the kit's
# PDKMaster technology; KLayout's own Python does not see it otherwise.
for path in os.environ.get("SG13CML_SITE_PACKAGES", "").split(os.pathsep):
    if path:
        site.addsitedir(path)

import sg13cml.pcells

sg13cml.pcells.register()
</text>
</klayout-macro>
