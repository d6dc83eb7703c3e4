package require hoptile

hop::array pixel -cols 4 -rows 4 -abut -share vdd,gnd
