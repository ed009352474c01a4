library (toy) {
  nom_voltage : 1.2;
  cell (toy_dff) {
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("0.011"); }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (scalar) { values ("0.010"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.031"); }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) { values ("0.002"); }
      }
    }
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("0.025"); }
      }
    }
  }
}
