* top schematic
.subckt top A B VSS
Xone A B VSS alpha
Xtwo B A VSS beta
.ends top
