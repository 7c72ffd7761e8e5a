min: x + y;
reach: x + y >= 1;
0 <= x <= 10;
0 <= y <= 10;
int x;
