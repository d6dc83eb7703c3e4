* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file.
.subckt pixel col sel selb vref vb ib ibg ibo e w n s ne sw ft vdd vss
xphoto photo vb vdd vss photoreceptor
xhres node e w n s ne sw ib vdd vss hres
xfollower photo node ibg vdd vss follower
xoutamp col sel selb vref node photo ibo vdd vss outamp
.ends pixel
