* binary-weighted current-steering offset trim
.subckt trim_dac main replica trim4 trim3 trim2 trim1 trim0 nbias vdd vss

* bit 0, one unit
xc0a main replica trim0 nbias vdd vss trim_unit

* bit 1, two units
xc1a main replica trim1 nbias vdd vss trim_unit
xc1b main replica trim1 nbias vdd vss trim_unit

* bit 2, four units
xc2a main replica trim2 nbias vdd vss trim_unit
xc2b main replica trim2 nbias vdd vss trim_unit
xc2c main replica trim2 nbias vdd vss trim_unit
xc2d main replica trim2 nbias vdd vss trim_unit

* bit 3, eight units
xc3a main replica trim3 nbias vdd vss trim_unit
xc3b main replica trim3 nbias vdd vss trim_unit
xc3c main replica trim3 nbias vdd vss trim_unit
xc3d main replica trim3 nbias vdd vss trim_unit
xc3e main replica trim3 nbias vdd vss trim_unit
xc3f main replica trim3 nbias vdd vss trim_unit
xc3g main replica trim3 nbias vdd vss trim_unit
xc3h main replica trim3 nbias vdd vss trim_unit

* bit 4, sixteen units
xc4a main replica trim4 nbias vdd vss trim_unit
xc4b main replica trim4 nbias vdd vss trim_unit
xc4c main replica trim4 nbias vdd vss trim_unit
xc4d main replica trim4 nbias vdd vss trim_unit
xc4e main replica trim4 nbias vdd vss trim_unit
xc4f main replica trim4 nbias vdd vss trim_unit
xc4g main replica trim4 nbias vdd vss trim_unit
xc4h main replica trim4 nbias vdd vss trim_unit
xc4i main replica trim4 nbias vdd vss trim_unit
xc4j main replica trim4 nbias vdd vss trim_unit
xc4k main replica trim4 nbias vdd vss trim_unit
xc4l main replica trim4 nbias vdd vss trim_unit
xc4m main replica trim4 nbias vdd vss trim_unit
xc4n main replica trim4 nbias vdd vss trim_unit
xc4o main replica trim4 nbias vdd vss trim_unit
xc4p main replica trim4 nbias vdd vss trim_unit
.ends trim_dac
