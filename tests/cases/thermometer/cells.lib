library (tiny) {
  capacitive_load_unit (1,ff);
  cell ("nand2") {
    pin ("A") { direction : input; capacitance : 2.0; }
    pin ("B") { direction : input; capacitance : 3.0; }
    pin ("Y") { direction : output; function : "!(A&B)"; }
  }
  cell ("aoi21") {
    pin ("A1") { direction : input; capacitance : 4.0; }
    pin ("A2") { direction : input; capacitance : 5.0; }
    pin ("B1") { direction : input; capacitance : 1.0; }
    pin ("Y") { direction : output; function : "!((A1 A2)+B1)"; }
  }
}
