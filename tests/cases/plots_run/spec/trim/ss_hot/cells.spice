* The cells of bench X
* bias
* trimdac
