// Loop model tests
int main() { return 0; }
