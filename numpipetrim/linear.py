"""Small linear least-squares fits."""


class SingularError(ArithmeticError):
    """The points don't determine every coefficient."""


def solve(matrix, vector):
    """Solve a small square system by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise SingularError(f"no unique solution for coefficient {column}")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for other in range(size):
            if other != column:
                factor = rows[other][column] / rows[column][column]
                rows[other] = [a - factor * b for a, b in zip(rows[other], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def least_squares(rows, targets):
    """Coefficients of TARGETS on the columns of ROWS, by the normal equations."""
    width = len(rows[0])
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(width)] for i in range(width)]
    right = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(width)]
    return solve(normal, right)
