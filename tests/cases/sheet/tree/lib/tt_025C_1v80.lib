library (nokit_tt_025C_1v80) {
  delay_model : table_lookup;
}
