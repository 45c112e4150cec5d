library (asap7sc7p5t_TEST_typical) {
  delay_model : table_lookup;
  time_unit : "1ps";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.70;
}
