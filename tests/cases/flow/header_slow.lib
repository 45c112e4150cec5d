library (asap7sc7p5t_TEST_slow) {
  delay_model : table_lookup;
  time_unit : "1ps";
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 0.63;
}
