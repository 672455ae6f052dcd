import os
from pathlib import Path

# signoff writes a .spiceinit only for the decks it runs itself, so a command
# bench writes the same one into its run folder. Its last lines must follow the
# [spice] init of signoff/nanchop.toml.
TEXT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{root}' )
set xtrtol=30
"""


def write(folder, root):
    Path(folder, ".spiceinit").write_text(TEXT.format(pdk=os.environ["PDK_ROOT"], root=root))
