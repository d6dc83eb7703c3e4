package require hoptile
hop::pair npn13G2 -name qin -nx 4 -pattern ABBA -dummies 1 -guard ptap
hop::mirror sg13_lv_pmos -w 2 -l 1 -ratio 1:1 -centroid -dummies 1
hop::guardring -around qin -type ntap -closed
hop::array pixel -cols 4 -rows 4 -abut -share vdd,gnd
hop::block colamp -tail 5u -cl 1p
hop::check colamp
