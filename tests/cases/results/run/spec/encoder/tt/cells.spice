* The cells of bench encoder
