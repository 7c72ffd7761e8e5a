min: 3 x + ;
reach x y >= 1
0 <= x <= 10;
int x;
