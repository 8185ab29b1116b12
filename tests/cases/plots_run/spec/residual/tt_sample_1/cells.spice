* The cells of bench X
* preamp, extracted by Magic
* strongarm, extracted by Magic
* bias
* trimdac
