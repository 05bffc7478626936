library (nokit_tt_n55C_1v80) {
  delay_model : table_lookup;
}
