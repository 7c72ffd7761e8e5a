min: x;
reach: x + y >= 30;
0 <= x <= 10;
0 <= y <= 10;
int x, y;
