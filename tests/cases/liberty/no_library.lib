/* a cell on its own is not a library */
cell (lonely) {
    area : 1.0 ;
}
