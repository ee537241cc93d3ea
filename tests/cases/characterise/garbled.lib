/* A library whose second cell is cut off: the reader must fail with the line. */
library (garbled) {
  cell (a_1) {
    area : 1;
  }
  cell (b_1) {
    area : ;
  }
}
