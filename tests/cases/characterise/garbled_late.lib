/* A library whose error follows a two-line comment and a table
   written over several lines: the reader must name the error's own line. */
library (garbled_late) {
  cell (a_1) {
    pin (Y) {
      direction : output;
      timing () {
        cell_rise (t) {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
    }
    area : ;
  }
}
